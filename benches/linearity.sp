* linearity testbench: one mismatch sample through the 14 codes that isolate the 12 segments, each read settled
.include benches/common.inc
.include benches/enable.inc
.include benches/stim/linearity.inc
.include benches/levels.inc
.include benches/cpu.inc
.end
