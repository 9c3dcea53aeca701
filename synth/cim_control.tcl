# Controller synthesis

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/control/cim_control.v

# Read the design
read_slang rtl/cim_control.sv --top cim_control
hierarchy -check -top cim_control

# Map onto the kit cells
synth -top cim_control -flatten
read_liberty -lib $liberty
dfflibmap -liberty $liberty
opt -purge
abc -liberty $liberty
opt_clean -purge

# Tie constants to kit tie cells
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Buffer ports that share a net
splitnets
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Report and write
check -assert
tee -o build/control/cim_control.stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
