* ============================================================================
* conditions.inc    Carrier, drive, terminations and window of the benches
* ============================================================================
* Every deck reads these and echoes the ones it used into its .meta, from
* which the posts and the model bench take them. A deck that drives the
* amplifier sets pavs itself, from pfull, pmax or its own steps, and a
* full-drive deck picks its window.

* Carrier
.param f0=1.9e9

* Available power in dBm from the 100 ohm differential source: full drive
* and the absolute maximum input
.param pfull=0
.param pmax=6

* Terminations: 50 ohm in each source leg, 50 ohm load
.param rsource=50
.param rload=50

* Envelope turned on over tturn. Window of whole cycles ending at tstop, which
* starts after the 2 ns turn-on and five gate-line time constants (8.5 ns at
* high passives)
.param tturn=2n
.param tstart=45n
.param tstop=51n
.param cycles=10

* Short window of the rc rows on Magic's rc netlist. The thin drain-gate
* peak is still falling there, and `make rc-window` holds every figure to the
* 51 ns window.
.param tstart_short=22n
.param tstop_short=28n

.csparam f0={f0} pfull={pfull} pmax={pmax} rsource={rsource} rload={rload}
.csparam tturn={tturn} tstart={tstart} tstop={tstop} cycles={cycles}
.csparam tstart_short={tstart_short} tstop_short={tstop_short}
