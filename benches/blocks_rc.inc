* ============================================================================
* blocks_rc.inc    Blocks of the rc rows, driver extracted
* ============================================================================
* The output stage's configuration lists that cell alone, so signoff leaves
* the driver to the deck. The coils were tuned on the driver's merged
* extracted netlist, which `make extracted` writes, so that netlist is taken
* here in place of the schematic.
.include ../build/merged/tramp19_driver.spice
.include other_blocks.inc
