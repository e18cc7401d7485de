# Integrator taus off by 11 to 30 percent

The first capacitors were drawn at their full values. The effective tau of each
integrator, taken from the node voltages of an AC run (python3 -m panflf.integrators),
came out 11 to 15% high on nodes 2 to 5 and 25% high on node 1, which carries six
OTA outputs and six negr units. The spread gave several dB of peaking.

Fix: each node's drawn capacitor is its target less its measured parasitic, at the
typical corner. The five taus then agree within 0.02%. Every change to a device on a
node (neutralization, clamp) needs the calibration again, and a drawn cell replaces
the estimate.
