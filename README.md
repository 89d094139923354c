# tramp19

tramp19 is a 1.9 GHz differential cascode class-AB power amplifier on SKY130
for the transmit path of a cordless-handset radio. It delivers at least
15 dBm into 50 ohm from a 3.0 to 3.6 V supply over -40 to 85 C. Each half of
its output stage is a thin-oxide nfet_01v8 under an nfet_g5v0d10v5 cascode,
with no tail source, biased just above threshold so that the supply current
follows the drive. A differential driver on a mirrored tail bounds the
thin-oxide gate swing, and a lattice balun turns the 50 ohm load into
100 ohm between the drains.

## 1 Block diagram

```
                  vdd                       vdd                        vddpa
                   |                         |                           | centre tap
            700 ohm // coil            2 kohm feed from vgo     coupled coil, k 0.85
                   |                         |                           |
 inp --||--+-- [pair 280/0.5] -- drv_dp --||--+-- [M1 400/0.15]-midp-[M2]-- pa_dp --||--+
           50                                                                   [lattice balun]-- out 50 ohm
 inn --||--+-- [pair 280/0.5] -- drv_dn --||--+-- [M1 400/0.15]-midn-[M2]-- pa_dn --||--+
           |         |                       |                 |
          vgd   [tail 140/1] vtb            vgo               vcg

 iref 50 uA --> [gate bias: tail mirror, driver replica, output replica loop] --> vgd vtb vgo
 vdd        --> [cascode bias: poly divider 2/3, MIM decoupling]               --> vcg
```

The blocks are hand-written SPICE subcircuits, one a file under spice/.

| Block | Subcircuit | Ports |
|---|---|---|
| Top level | tramp19 | vdd vddpa vss inp inn iref out |
| Input network | tramp19_input | inp inn gp gn vgd vss |
| Driver | tramp19_driver | gp gn vtb dp dn vss |
| Interstage | tramp19_interstage | vdd dp dn gp gn vgo vss |
| Output stage | tramp19_output_stage | gp gn vcg dp dn vss |
| Gate bias | tramp19_gate_bias | vdd iref vcg vgd vtb vgo vss |
| Cascode bias | tramp19_cascode_bias | vdd vcg vss |
| Output network | tramp19_output_network | vddpa dp dn out vss |
| Coils | tramp19_coil, tramp19_coil_ct | a b; a b ct |

The coils are lumped with the series loss of Q 30 at 1.9 GHz. They are the
only ideal elements, because the kit has no inductor model. Every other
resistor and capacitor is the kit's (res_high_po, res_generic_po,
cap_mim_m3_1), every transistor carries its junction areas, and each block
carries estimated wire capacitances as plain capacitors named cw_*.

## 2 Results

The following table gives the figures at the typical corner (tt, 3.3 V,
27 C). Every figure comes from the schematic, in the run
`signoff sim signoff/tramp19.toml BENCH --corner tt --samples 0` of this
revision, with BENCH the bench named in the table. No layout is drawn yet.

| Figure | Bench | Value at tt | Limit |
|---|---|---|---|
| Output power at full drive (0 dBm available) | full | 19.8 dBm | at least 15 dBm |
| Drain efficiency | full | 47.4 % | at least 22 % |
| Power-added efficiency | full | 44.3 % | at least 30 % (stretch) |
| Third harmonic at the load | full | -36.0 dBc | at most -35 dBc (stretch) |
| Output stage DC current at full drive | full | 61.7 mA | |
| Driver and bias DC current at full drive | full | 3.6 mA | |
| Drain swing per side | full | 2.28 V and 2.27 V peak | |
| Drain amplitude imbalance | full | 0.73 % | |
| Common-mode swing at the drains | full | 9.5 mV | |
| Thin-oxide peak VDS | full | 1.29 V | at most 1.95 V |
| Thin-oxide peak VGS | full | 1.39 V | at most 1.95 V |
| Thin-oxide peak VDG | full | 1.34 V | at most 1.95 V |
| Cascode peak VGD | full | 3.50 V | at most 5.5 V |
| Driver peak VGD | full | 1.63 V | at most 5.5 V |
| Small-signal power gain at 1.9 GHz | sparam | 19.7 dB | at least 15 dB |
| Least Rollett k, 0.1 to 10 GHz | sparam | 17.0 | above 1 |
| Greatest determinant magnitude | sparam | 0.89 | below 1 |
| Differential input match Sdd11 | sparam | -8.4 dB | |
| Output 1 dB compression | compression | 20.0 dBm | at least 12 dBm |
| Gain expansion before compression | compression | 2.2 dB | |
| Quiescent supply current | quiescent | 9.6 mA | at most 30 mA |
| Replica against main mid voltage | quiescent | 9.0 mV | at most 50 mV |
| Bias error after the supply ramp (-40 and 85 C) | startup | 3e-5 % | at most 1 % |
| Bias loop phase margin | bias_loop | 76.6 deg at 10.8 MHz | at least 45 deg |
| Common-mode kick decay to 10 % | cm_kick | 0.31 ns | at most 20 ns |

The whole sign-off run of .ci/run (`signoff run signoff/tramp19.toml`, on a
clean clone of this revision, schematic, five corners) met every binding row
of the specification at every corner. Its
worst cases were 17.8 dBm and 36.0 % at ff_3v6_hot, a gain of 17.4 dB at
ff_3v6_hot, an output 1 dB compression point of 18.2 dBm at ss_3v0_hot and a
thin-oxide peak VDS of 1.58 V at ff_3v6_hot. Its verdict is SIGNOFF OPEN,
because the rows listed in signoff/pending are open.

The following table gives the CPU time of one bench run at tt on the
schematic, taken as user plus system time of the `signoff sim` command above
on one core, ngspice and the measurement post included.

| Bench | Analysis | CPU at tt |
|---|---|---|
| full | 51 ns transient at full drive | 4.9 s |
| sparam | S-parameters, 199 points | 1.7 s |
| compression | six 51 ns transients | 20.3 s |
| quiescent | 3 us transient, no drive | 1.8 s |
| startup | 15 us ramp and hold, two temperatures | 2.0 s |
| bias_loop | AC loop gain | 1.5 s |
| cm_kick | 60 ns transient | 3.0 s |

## 3 Use

The main job runs the full-drive bench at tt and prints output power
(pout_dbm) and drain efficiency (drain_eff_pct) among its figures:

    make full

The tests are run by:

    make test

This runs the Python tests, then `signoff run` on each configuration in
signoff/, then prints signoff/pending, and fails when any of them fails.
`make gmid` sweeps the kit's devices in ngspice into gm/ID tables under
build/gmid, and `python -m tramp19.gmid size TABLE --gm-id 12 --id 3e-3 --vds 0.9`
turns a gm/ID point and a current into a width.

The project needs ngspice and the sign-off command `signoff`, which are
installed on the machines it runs on, and Python with numpy and scikit-rf,
which .ci/run installs into .venv. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

## 4 Files

| Path | Content |
|---|---|
| spice/ | One subcircuit a block |
| benches/ | ngspice decks of the sign-off benches |
| tramp19/ | Measurements (waveform reader, harmonics, supply power, compression, mixed-mode S-parameters), bench posts and the gm/ID tables |
| sizing/ | Sweep plan of the gm/ID tables |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Python tests, their cases and the planted faults |
| doc/ | Design notes and the design review table |
