# Undriven outputs after synthesis

Yosys `check -assert` reported every output of sram_ctrl as undriven, because the standard cells were read without port directions.

The synthesis script reads the kit's Liberty file with `read_liberty -lib` before synthesis, which gives the cells their directions.
