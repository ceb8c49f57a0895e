* spad: bench model of the SPAD
* The avalanche closes on a trigger while the excess is above 0.1 V and holds itself until the
* excess falls below 0.1 V, where (vex - v(anode)) / 2k is the 50 uA latching current.
* The latch state has a 50 ps time constant. With 5 ps, time steps of 0.1 ns and more ended the
* avalanche early, at 0.47 to 0.48 V on the anode instead of 0.5 V (fs_hot, 0.6 V excess).
.subckt spad cathode anode trigger
bstate drive 0 v = ((v(trigger) > 0.5) || (v(state) > 0.5)) && (v(cathode, anode) > 0.1) ? 1 : 0
rstate drive state 10k
cstate state 0 5f
savalanche cathode mid state 0 avalanche
rseries mid anode 2k
canode anode 0 100f
.model avalanche sw vt=0.5 vh=0.01 ron=1 roff=1e12
.ends spad
