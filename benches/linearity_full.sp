* linearity_full testbench: one mismatch sample through all 256 codes, each read settled
.include benches/common.inc
.include benches/enable.inc
.include benches/stim/linearity_full.inc
.include benches/levels.inc
.include benches/cpu.inc
.end
