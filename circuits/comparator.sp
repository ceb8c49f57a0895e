* comparator: reset discharge, low-threshold first stage and gated output
.subckt comparator vdd vss sense vbp rst det

* RESET DISCHARGE
xdis sense rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.7 ps=1.42   $ small: only empties the sense node during rst

* FIRST STAGE
* An lvt NMOS against a 0.22 uA source trips below its V_T. An inverter trips higher, where M_D
* has left saturation; at fs 1.62 V 125 C pre is only about 0.62 V at the trip. The source hangs on
* the DAC line, not the hold-off line: x swings at every detection and would kick the hold-off current.
xn1 x sense vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ discharges x within 0.3 ns of the sense node passing V_T
xp1a x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58       $ two DAC units, 0.22 uA: the trip stays low enough for M_D to saturate at fs 1.62 V 125 C, and the engine still trims the pixel at every corner and crossing
xp1b x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr x rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ recharges x during rst, the source alone takes tens of ns

* RST INVERTER
xn4 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT NOR, det low during rst
xp2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ series pair, W 2: det carries the hold-off and quench gates
xp3 det rst y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 det x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn3 det rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends comparator
