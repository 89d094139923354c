* ============================================================================
* segments.inc    Logic supply and segment bits of the benches
* ============================================================================
* Each bit comes from a vccd-level source through the output resistance of a
* logic driver. seglevel sets the power level, 0 to 7, with segments 0 to
* seglevel on; -1 is off. The specification's rows hold all eight bits high.

.param vccd=1.8
.param seglevel=7
.param rbit=500

* Level step
* stepup more bits rise at tup and fall again at tdown, with edges of tbit.
.param stepup=0
.param tup=1 tdown=2 tbit=0.5n

* Logic supply
* Up from before the run to logic_off by default. A deck that sequences vccd
* moves logic_on and logic_off, and the edges take logic_edge.
.param logic_on=-1 logic_off=1 logic_edge=100n
blogic  vccd  0  v = {vccd}*min(max((time - {logic_on})/{logic_edge}, 0), 1)
+                         *min(max(({logic_off} - time)/{logic_edge}, 0), 1)

* Segment bits
* High is the vccd node's own voltage, so no bit outlives the logic supply.
* With wake at 1 the bits stand for logic that wakes with every flop high
* and is then held in reset: each bit falls as por_n rises.
.param wake=0
.func bitlevel(bit) {bit <= seglevel ? 1 : 0}
.func bitstep(bit) {bit > seglevel && bit <= seglevel + stepup ? 1 : 0}
.func cleared(por, supply) {min(max((por - 0.4*supply)/(0.2*supply + 1m), 0), 1)}
bbit0  sb0  0  v = v(vccd)*({bitlevel(0)} + {bitstep(0)}*(min(max((time - {tup})/{tbit}, 0), 1) - min(max((time - {tdown})/{tbit}, 0), 1)))
+                        *(1 - {wake}*cleared(v(por_n), v(vccd)))
bbit1  sb1  0  v = v(vccd)*({bitlevel(1)} + {bitstep(1)}*(min(max((time - {tup})/{tbit}, 0), 1) - min(max((time - {tdown})/{tbit}, 0), 1)))
+                        *(1 - {wake}*cleared(v(por_n), v(vccd)))
bbit2  sb2  0  v = v(vccd)*({bitlevel(2)} + {bitstep(2)}*(min(max((time - {tup})/{tbit}, 0), 1) - min(max((time - {tdown})/{tbit}, 0), 1)))
+                        *(1 - {wake}*cleared(v(por_n), v(vccd)))
bbit3  sb3  0  v = v(vccd)*({bitlevel(3)} + {bitstep(3)}*(min(max((time - {tup})/{tbit}, 0), 1) - min(max((time - {tdown})/{tbit}, 0), 1)))
+                        *(1 - {wake}*cleared(v(por_n), v(vccd)))
bbit4  sb4  0  v = v(vccd)*({bitlevel(4)} + {bitstep(4)}*(min(max((time - {tup})/{tbit}, 0), 1) - min(max((time - {tdown})/{tbit}, 0), 1)))
+                        *(1 - {wake}*cleared(v(por_n), v(vccd)))
bbit5  sb5  0  v = v(vccd)*({bitlevel(5)} + {bitstep(5)}*(min(max((time - {tup})/{tbit}, 0), 1) - min(max((time - {tdown})/{tbit}, 0), 1)))
+                        *(1 - {wake}*cleared(v(por_n), v(vccd)))
bbit6  sb6  0  v = v(vccd)*({bitlevel(6)} + {bitstep(6)}*(min(max((time - {tup})/{tbit}, 0), 1) - min(max((time - {tdown})/{tbit}, 0), 1)))
+                        *(1 - {wake}*cleared(v(por_n), v(vccd)))
bbit7  sb7  0  v = v(vccd)*({bitlevel(7)} + {bitstep(7)}*(min(max((time - {tup})/{tbit}, 0), 1) - min(max((time - {tdown})/{tbit}, 0), 1)))
+                        *(1 - {wake}*cleared(v(por_n), v(vccd)))
rbit0  sb0  seg0  {rbit}
rbit1  sb1  seg1  {rbit}
rbit2  sb2  seg2  {rbit}
rbit3  sb3  seg3  {rbit}
rbit4  sb4  seg4  {rbit}
rbit5  sb5  seg5  {rbit}
rbit6  sb6  seg6  {rbit}
rbit7  sb7  seg7  {rbit}
