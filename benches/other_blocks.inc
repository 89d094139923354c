* ============================================================================
* other_blocks.inc    Subcircuits of every tramp19 block but the driver
* ============================================================================
.include ../spice/tramp19_coil.spice
.include ../spice/tramp19_coil_ct.spice
.include ../spice/tramp19_input.spice
.include ../spice/tramp19_interstage.spice
.include ../spice/tramp19_output_stage.spice
.include ../spice/tramp19_gate_bias.spice
.include ../spice/tramp19_segment_bias.spice
.include ../spice/tramp19_cascode_bias.spice
.include ../spice/tramp19_output_network.spice
