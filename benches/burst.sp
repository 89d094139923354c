* burst: tramp19 ramped from off to level 7 by tramp19_ctrl in co-simulation
* ============================================================================
* burst.sp    Burst ramp of the whole amplifier driven by its logic
* ============================================================================
.include blocks.inc
.include reference.inc
.include conditions.inc

* KLU runs the merged core about a third faster than the default solver,
* with equal figures
.option klu

.param vdd=3.3
.param vccd=1.8
.param pavs={pfull}
.param vsource={sqrt(16*rsource*1e-3*pwr(10, pavs/10))}

* Bridges and the co-simulation carry the delays of the cells they stand for:
* a clock-to-output of 0.3 ns and 0.2 ns edges on vccd. The defaults of 1 ns
* would shift every step by a clock edge's worth of nothing.
.param tclkq=0.3n tedge=0.2n

* Run: reset released at 50 ns, tx_en up at 150 ns, the ramp's last step at
* about 760 ns and the level 7 window 100 ns after it
.param tsettle=100n
.param run_tstop=880n
.csparam pavs={pavs} vccd={vccd} tsettle={tsettle} run_tstop={run_tstop}

* ============================================================================
* Amplifier from its blocks, wired as in tramp19.spice
* ============================================================================
xin   inp     inn     drv_gp  drv_gn  vgd     0                    tramp19_input
xdrv  drv_gp  drv_gn  t0 t1 t2 t3 t4 t5 t6 t7 drv_dp  drv_dn  0    tramp19_driver
xist  vdd     drv_dp  drv_dn  pa_gp   pa_gn   vgo     0            tramp19_interstage
xpa   pa_gp   pa_gn   vcg     pa_dp   pa_dn   0                    tramp19_output_stage
xnet  vddpa   pa_dp   pa_dn   out     0                            tramp19_output_network
xgb   vdd     iref    vcg     vgd     vtb     vgo     pg      0    tramp19_gate_bias
xsb   vdd     vccd    pg      seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n
+     t0 t1 t2 t3 t4 t5 t6 t7  0                                  tramp19_segment_bias
xcb   vdd     vcg     0                                            tramp19_cascode_bias

* Supplies and reference through a pfet mirror
vcore  vdd    0  {vdd}
vpa    vddpa  0  {vdd}
vlogic vccd   0  {vccd}
xref   vdd    pref  irefm  bench_reference
iref   pref   0     50u
vrefp  irefm  iref  0

* Source: pavs available from 100 ohm differential, envelope turned on over tturn
bsp  sp  0  v = 0.5*vsource*min(time/tturn, 1)*sin(2*pi*f0*time)
bsn  sn  0  v = -0.5*vsource*min(time/tturn, 1)*sin(2*pi*f0*time)
rsp  sp  inp  {rsource}
rsn  sn  inn  {rsource}

* Load
rload  out  0  {rload}

* ============================================================================
* Control logic
* ============================================================================
* The RTL runs in Icarus through a wrapper with one input vector (clk, rst_n,
* tx_en, level, ramp, ovp) and one output vector (seg7 to seg0, tripped,
* busy), listed most significant bit first.
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tramp19_ctrl_cosim.vvp"]
+ delay={tclkq}
actrl [clk rst_core tx_en level2 level1 level0 ramp1 ramp0 ovp]
+ [q7 q6 q5 q4 q3 q2 q1 q0 tripped busy] ctrl

* Clock from the radio, 13.824 MHz, first rising edge at 36.2 ns
.model radio_clock d_osc cntl_array=[0 1] freq_array=[13.824e6 13.824e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
vclock_control  clock_control  0  0.5
aclock  clock_control  clk  radio_clock

* Radio's controls: level 7, one clock a step, no over-voltage
.model radio_controls d_source input_file="$ROOT/benches/burst.stim"
acontrols [rst_radio tx_en level2 level1 level0 ramp1 ramp0 ovp] radio_controls

* The logic's reset is the radio's rst_n and the segment bias's por_n, in a
* kit and2 on vccd.
.model to_vccd dac_bridge out_low=0 out_high={vccd} t_rise={tedge} t_fall={tedge}
.model from_vccd adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=1e-12 fall_delay=1e-12
arst_radio [rst_radio] [rst_radio_v] to_vccd
xrst  rst_radio_v  por_n  0  0  vccd  vccd  rst_core_v  sky130_fd_sc_hd__and2_1
arst_core [rst_core_v] [rst_core] from_vccd

* Each seg bit leaves through a bridge into a kit buf_2 on vccd that drives
* its seg pin
aseg [q0 q1 q2 q3 q4 q5 q6 q7] [d0 d1 d2 d3 d4 d5 d6 d7] to_vccd
xbuf0  d0  0  0  vccd  vccd  seg0  sky130_fd_sc_hd__buf_2
xbuf1  d1  0  0  vccd  vccd  seg1  sky130_fd_sc_hd__buf_2
xbuf2  d2  0  0  vccd  vccd  seg2  sky130_fd_sc_hd__buf_2
xbuf3  d3  0  0  vccd  vccd  seg3  sky130_fd_sc_hd__buf_2
xbuf4  d4  0  0  vccd  vccd  seg4  sky130_fd_sc_hd__buf_2
xbuf5  d5  0  0  vccd  vccd  seg5  sky130_fd_sc_hd__buf_2
xbuf6  d6  0  0  vccd  vccd  seg6  sky130_fd_sc_hd__buf_2
xbuf7  d7  0  0  vccd  vccd  seg7  sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(out) v(vddpa) i(vpa)
+ v(pa_dp) v(pa_dn) v(pa_gp) v(pa_gn)
+ v(xpa.midp) v(xpa.midn) v(xpa.cgp) v(xpa.cgn)
+ v(drv_dp) v(drv_dn) v(drv_gp) v(drv_gn)
+ v(seg0) v(seg1) v(seg2) v(seg3) v(seg4) v(seg5) v(seg6) v(seg7)

* A 10 ps step, where the full bench takes 2 ps. At tt on the extracted core
* every figure agreed with a 2 ps run within 0.004 dB and 6 mV, and the run
* took 140 CPU s against about ten minutes at 2 ps.
tran 10p $&run_tstop 0 10p

* Steps, at each seg pin's rising crossing of half vccd
let half = vccd/2
meas tran tstep0 when v(seg0)=$&half rise=1
meas tran tstep1 when v(seg1)=$&half rise=1
meas tran tstep2 when v(seg2)=$&half rise=1
meas tran tstep3 when v(seg3)=$&half rise=1
meas tran tstep4 when v(seg4)=$&half rise=1
meas tran tstep5 when v(seg5)=$&half rise=1
meas tran tstep6 when v(seg6)=$&half rise=1
meas tran tstep7 when v(seg7)=$&half rise=1

* Stress peaks over the whole run
let vdg_p = v(xpa.midp) - v(pa_gp)
let vdg_n = v(xpa.midn) - v(pa_gn)
let vgdc_p = v(pa_dp) - v(xpa.cgp)
let vgdc_n = v(pa_dn) - v(xpa.cgn)
let vgdd_p = v(drv_dp) - v(drv_gp)
let vgdd_n = v(drv_dn) - v(drv_gn)
meas tran vgs_p max v(pa_gp)
meas tran vgs_n max v(pa_gn)
meas tran vds_p max v(xpa.midp)
meas tran vds_n max v(xpa.midn)
meas tran vdg_pk_p max vdg_p
meas tran vdg_pk_n max vdg_n
meas tran vgdc_pk_p max vgdc_p
meas tran vgdc_pk_n max vgdc_n
meas tran vgdd_pk_p max vgdd_p
meas tran vgdd_pk_n max vgdd_n
let vgs_thin_peak_v = max(vgs_p, vgs_n)
let vds_thin_peak_v = max(vds_p, vds_n)
let vdg_thin_peak_v = max(vdg_pk_p, vdg_pk_n)
let vgd_cas_peak_v = max(vgdc_pk_p, vgdc_pk_n)
let vgd_drv_peak_v = max(vgdd_pk_p, vgdd_pk_n)
print vgs_thin_peak_v vds_thin_peak_v vdg_thin_peak_v vgd_cas_peak_v vgd_drv_peak_v

* Waveforms for the measurement post
wrdata burst.dat v(out) v(vddpa) i(vpa)
echo "tstop = $&run_tstop" > burst.meta
echo "tsettle = $&tsettle" >> burst.meta
echo "f0 = $&f0" >> burst.meta
echo "cycles = $&cycles" >> burst.meta
echo "rload = $&rload" >> burst.meta
echo "tstep0 = $&tstep0" >> burst.meta
echo "tstep1 = $&tstep1" >> burst.meta
echo "tstep2 = $&tstep2" >> burst.meta
echo "tstep3 = $&tstep3" >> burst.meta
echo "tstep4 = $&tstep4" >> burst.meta
echo "tstep5 = $&tstep5" >> burst.meta
echo "tstep6 = $&tstep6" >> burst.meta
echo "tstep7 = $&tstep7" >> burst.meta
.endc
.end
