yosys -import

set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang rtl/sram_ctrl.sv
hierarchy -check -top sram_ctrl
synth -top sram_ctrl -flatten

# only reset flops exist in the library, so the clear stays in logic
dfflegalize -cell \$_DFF_PN0_ 01
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

stat -liberty $liberty
check -assert
write_json build/rtl/sram_ctrl.json
write_verilog -noattr build/rtl/sram_ctrl.v
