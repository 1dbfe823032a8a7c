* bench sources and the off-chip balun

* LO: +10 dBm available from two antiphase 50 ohm sources, 1.41 V peak open circuit a side
.subckt lo_source LOP LON
vlop lopen 0 sin(0 1.414 1.22e9)
vlon lonen 0 sin(0 -1.414 1.22e9)
rlop lopen LOP 50
rlon lonen LON 50
.ends

* lattice balun, 50 ohm single-ended to 100 ohm differential at 2.44 GHz
* sqrt(50*100) = 70.7 ohm gives 4.61 nH and 0.922 pF; inductors carry their Q of 15 as 4.7 ohm
.subckt balun IN OUTP OUTN
l1 IN n1 4.61n
r1 n1 latp 4.7
c1 IN latn 0.922p
c2 0 latp 0.922p
l2 0 n2 4.61n
r2 n2 latn 4.7
cblockp latp OUTP 20p
cblockn latn OUTN 20p
.ends

* reference current: the chip's reference generator as a diode on its own supply, mirrored by a
* matched pfet from VDD, so the IP's supply carries the 20 uA and IREF cannot rise above VDD
.subckt reference OUT VDD SUPPLY
xdiode GATE GATE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 L=4 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
isource GATE 0 20u
xoutput OUT GATE VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
.ends
