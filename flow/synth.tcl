# rv_ctrl to sg13g2_stdcell, run from build/rtl
yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib -ignore_miss_dir -setattr blackbox $liberty
read_verilog -sv ../../rtl/rv_ctrl.sv
hierarchy -check -top rv_ctrl

synth -top rv_ctrl -flatten
opt_clean -purge

# flops, then the rest through abc
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean -purge

# constants and buffered outputs
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
tee -o rv_ctrl_cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec rv_ctrl_synth.v
