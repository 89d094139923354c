* sparam: tramp19 small-signal S-parameters on three 50 ohm ports
* ============================================================================
* sparam.sp    Three-port S-parameters from 0.1 to 10 GHz
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc
.include segments.inc
.include sparam.inc
.end
