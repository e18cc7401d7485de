* Gate dummies that give a node the trim-dependent capacitance of node 2

* Select lines: low while a trim group is on, so the dummies of that group invert
.subckt trimsel vdd vss trim0 trim1 trim2 trim3 sel1 sel2 sel4 sel8
xsel1p sel1 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xsel1n sel1 trim0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xsel2p sel2 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xsel2n sel2 trim1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xsel4p sel4 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xsel4n sel4 trim2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xsel8p sel8 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xsel8n sel8 trim3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends trimsel

* One node's dummies. An enabled slice loads the node with its pair's bootstrapped
* gate capacitance, about 7 fF a side, and a disabled one with almost none. Every
* node carries two OTA inputs, so the smallest node, node 2, moves most with the
* code. Each dummy is a pair-sized LVT gate whose channel is inverted while its
* group is on, and fingers gives the extra pair-gate units a slice that bring the
* node's relative move up to node 2's.
.subckt trimcap p n sel1 sel2 sel4 sel8 vss fingers=1 base=26
xdbp vss p vss vss sky130_fd_pr__nfet_01v8_lvt w={base*2.4*fingers} l=1 nf={max(floor(base*fingers+0.5),1)} ad={0.29*base*2.4*fingers} as={0.29*base*2.4*fingers} pd={2*base*2.4*fingers+0.58} ps={2*base*2.4*fingers+0.58}
xdbn vss n vss vss sky130_fd_pr__nfet_01v8_lvt w={base*2.4*fingers} l=1 nf={max(floor(base*fingers+0.5),1)} ad={0.29*base*2.4*fingers} as={0.29*base*2.4*fingers} pd={2*base*2.4*fingers+0.58} ps={2*base*2.4*fingers+0.58}
xd1p sel1 p sel1 vss sky130_fd_pr__nfet_01v8_lvt w={2.4*fingers} l=1 nf={max(floor(fingers+0.5),1)} ad={0.29*2.4*fingers} as={0.29*2.4*fingers} pd={2*2.4*fingers+0.58} ps={2*2.4*fingers+0.58}
xd1n sel1 n sel1 vss sky130_fd_pr__nfet_01v8_lvt w={2.4*fingers} l=1 nf={max(floor(fingers+0.5),1)} ad={0.29*2.4*fingers} as={0.29*2.4*fingers} pd={2*2.4*fingers+0.58} ps={2*2.4*fingers+0.58}
xd2p sel2 p sel2 vss sky130_fd_pr__nfet_01v8_lvt w={2*2.4*fingers} l=1 nf={max(floor(2*fingers+0.5),1)} ad={0.29*2*2.4*fingers} as={0.29*2*2.4*fingers} pd={2*2*2.4*fingers+0.58} ps={2*2*2.4*fingers+0.58}
xd2n sel2 n sel2 vss sky130_fd_pr__nfet_01v8_lvt w={2*2.4*fingers} l=1 nf={max(floor(2*fingers+0.5),1)} ad={0.29*2*2.4*fingers} as={0.29*2*2.4*fingers} pd={2*2*2.4*fingers+0.58} ps={2*2*2.4*fingers+0.58}
xd4p sel4 p sel4 vss sky130_fd_pr__nfet_01v8_lvt w={4*2.4*fingers} l=1 nf={max(floor(4*fingers+0.5),1)} ad={0.29*4*2.4*fingers} as={0.29*4*2.4*fingers} pd={2*4*2.4*fingers+0.58} ps={2*4*2.4*fingers+0.58}
xd4n sel4 n sel4 vss sky130_fd_pr__nfet_01v8_lvt w={4*2.4*fingers} l=1 nf={max(floor(4*fingers+0.5),1)} ad={0.29*4*2.4*fingers} as={0.29*4*2.4*fingers} pd={2*4*2.4*fingers+0.58} ps={2*4*2.4*fingers+0.58}
xd8p sel8 p sel8 vss sky130_fd_pr__nfet_01v8_lvt w={8*2.4*fingers} l=1 nf={max(floor(8*fingers+0.5),1)} ad={0.29*8*2.4*fingers} as={0.29*8*2.4*fingers} pd={2*8*2.4*fingers+0.58} ps={2*8*2.4*fingers+0.58}
xd8n sel8 n sel8 vss sky130_fd_pr__nfet_01v8_lvt w={8*2.4*fingers} l=1 nf={max(floor(8*fingers+0.5),1)} ad={0.29*8*2.4*fingers} as={0.29*8*2.4*fingers} pd={2*8*2.4*fingers+0.58} ps={2*8*2.4*fingers+0.58}
.ends trimcap
