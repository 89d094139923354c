* ============================================================================
* merge_schematic.spice    Small cascode pair for the merge tests
* ============================================================================
.subckt pair in cas out vss
.param wf=2 nf=4
xm1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8       w={wf*nf} l=0.15 nf={nf}
xm2  out  cg   mid  vss  sky130_fd_pr__nfet_g5v0d10v5  w={wf*nf} l=0.5  nf={nf}
+ ad=1 as=1 pd=4 ps=4
xrg  cas  cg   sky130_fd_pr__res_generic_po  w=4 l=0.42
.ends pair
