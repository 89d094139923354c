* ============================================================================
* blocks.inc    Subcircuits of every tramp19 block, for the benches
* ============================================================================
.include ../spice/tramp19_driver.spice
.include other_blocks.inc
