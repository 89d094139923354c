* segment_static: tramp19 segment channels' supply current in each state
* ============================================================================
* segment_static.sp    Static current of the segment channels, block alone
* ============================================================================
.include blocks.inc
.include conditions.inc
.include segments.inc

.param vdd=3.3

* Segment bias on a pfet diode with the gate bias's 50 uA
xsb    vsb  vccd  pg  seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7  por_n
+      t0 t1 t2 t3 t4 t5 t6 t7  0  tramp19_segment_bias
xmpp   pg   pg    vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5  w=117  l=6  nf=8  ad=29.25  as=36.56  pd=121  ps=151.25
ipg    pg   0     50u
vcore  vdd  0     {vdd}
vblock vdd  vsb   0

* Each segment's tail, 23.32 um a cell
xmt0 0 t0 0 0 sky130_fd_pr__nfet_g5v0d10v5  w=69.96  l=0.5 nf=12
xmt1 0 t1 0 0 sky130_fd_pr__nfet_g5v0d10v5  w=23.32  l=0.5 nf=4
xmt2 0 t2 0 0 sky130_fd_pr__nfet_g5v0d10v5  w=46.64  l=0.5 nf=8
xmt3 0 t3 0 0 sky130_fd_pr__nfet_g5v0d10v5  w=46.64  l=0.5 nf=8
xmt4 0 t4 0 0 sky130_fd_pr__nfet_g5v0d10v5  w=93.28  l=0.5 nf=16
xmt5 0 t5 0 0 sky130_fd_pr__nfet_g5v0d10v5  w=93.28  l=0.5 nf=16
xmt6 0 t6 0 0 sky130_fd_pr__nfet_g5v0d10v5  w=139.92 l=0.5 nf=24
xmt7 0 t7 0 0 sky130_fd_pr__nfet_g5v0d10v5  w=186.56 l=0.5 nf=32

.control
set num_threads=1

* ============================================================================
* Four states
* ============================================================================
* Every bit high, every bit low, vccd absent, and vccd stepped on at 100 ns
* with every bit low, read once the power-on reset's timer has settled. Each run is a transient, because an operating point
* could leave the latches metastable.
set cases = ( high low no_vccd power_on )
set levels = ( 7 -1 7 -1 )
set logic_at = ( -1 -1 1 100n )
set logic_end = ( 1 1 2 1 )
set stops = ( 2u 2u 2u 9u )
foreach run 1 2 3 4
  set case = $cases[$run]
  alterparam seglevel = $levels[$run]
  alterparam logic_on = $logic_at[$run]
  alterparam logic_off = $logic_end[$run]
  reset
  save i(vcore) i(vblock) i(blogic) v(t7) v(vccd) v(por_n)
  + @m.xsb.xmpv.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xsb.xpnv.msky130_fd_pr__pfet_g5v0d10v5[id]
  tran 1n $stops[$run]
  let run_end = $stops[$run]
  let window = run_end - 500n

  * After the power-on reset, 6 us from its release, which must come
  if $run = 4
    let half = 0.5*v(vccd)[length(v(vccd)) - 1]
    meas tran released when v(por_n)=$&half rise=1
    let window = released + 6u
    let run_end = released + 6.5u
  end
  meas tran iblock avg i(vblock) from=$&window to=$&run_end
  meas tran imirror avg @m.xsb.xmpv.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&window to=$&run_end
  meas tran idetector avg @m.xsb.xpnv.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&window to=$&run_end
  meas tran ilogic avg i(blogic) from=$&window to=$&run_end
  meas tran {$case}_line avg v(t7) from=$&window to=$&run_end
  let {$case}_channels_na = 1e9*(iblock - abs(imirror) - abs(idetector) - ilogic)
  print {$case}_channels_na
end

* Worst state, in magnitude
let channel_static_na = max(max(abs(tran1.high_channels_na), abs(tran2.low_channels_na)),
+ max(abs(tran3.no_vccd_channels_na), abs(tran4.power_on_channels_na)))
print channel_static_na
.endc
.end
