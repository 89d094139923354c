* ============================================================================
* segments.inc    Logic supply and segment bits of the benches
* ============================================================================
* Each bit comes from a vccd-level source through the output resistance of a
* logic driver. seglevel sets the power level, 0 to 7, with segments 0 to
* seglevel on; -1 is off. The specification's rows hold all eight bits high.

.param vccd=1.8
.param seglevel=7
.param rbit=500

* Logic supply
vlogic  vccd  0  {vccd}

* Segment bits
vbit0  sb0  0  {seglevel >= 0 ? vccd : 0}
vbit1  sb1  0  {seglevel >= 1 ? vccd : 0}
vbit2  sb2  0  {seglevel >= 2 ? vccd : 0}
vbit3  sb3  0  {seglevel >= 3 ? vccd : 0}
vbit4  sb4  0  {seglevel >= 4 ? vccd : 0}
vbit5  sb5  0  {seglevel >= 5 ? vccd : 0}
vbit6  sb6  0  {seglevel >= 6 ? vccd : 0}
vbit7  sb7  0  {seglevel >= 7 ? vccd : 0}
rbit0  sb0  seg0  {rbit}
rbit1  sb1  seg1  {rbit}
rbit2  sb2  seg2  {rbit}
rbit3  sb3  seg3  {rbit}
rbit4  sb4  seg4  {rbit}
rbit5  sb5  seg5  {rbit}
rbit6  sb6  seg6  {rbit}
rbit7  sb7  seg7  {rbit}
