# Disabled slices leak across the outputs

A group whose tail is off still has its pair gates on the input and its drains on
the outputs, with the sources floating and joined by the degeneration resistor. The
two pair devices conduct weakly in series, a conductance across the outputs. The
inactive test OTA on node 4 adds about 0.006 G of loss there (3.9 mrad at cutoff).

With the cascodes added later, the off group's cascodes on the live vcp and vcn
lines stayed weakly on above floating nodes. One OTA's differential output
capacitance read 80.8 fF at tt with the off groups' cascode gates at the rails,
against 96.6 fF at 10 MHz (110 fF at 100 kHz) on the live lines at code 0 and 112
to 143 fF at ff, 85 C, 1.9 V, with 0.5 uS more conductance at 10 MHz (scratch
decks, commit 681b5cb). Node 1 carries six OTA outputs, so its tau and loss
followed it.

## Fix

Each trim group takes its own cascode lines (vcp1 to vcp8, vcn1 to vcn8).
casswitch in ip/loadbias.sp passes vcp and vcn to them while the group's trim bit
is set and holds them at vdd and vss otherwise, so an off group's cascodes are cut
off and its pair no longer reaches the outputs. The drawn cells carry the lines
(integ-layout.md). What an off slice still adds is its pair's gate on the input,
4.9 fF a slice more than an on slice, which the trim dummies beside the nodes
follow (trim-code-capacitance.md).
