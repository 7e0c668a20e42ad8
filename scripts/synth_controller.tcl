# Controller synthesis on sg13g2_stdcell
yosys -import

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output [expr {[info exists ::env(OUTPUT)] ? $::env(OUTPUT) : "build/synth/controller.json"}]

# read cells and design
read_liberty -lib $liberty
read_slang --top controller rtl/controller.sv
hierarchy -check -top controller

# map to generic logic
synth -top controller -flatten
opt_clean -purge

# map flops and logic to the kit
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean -purge

# tie constants, buffer port feedthroughs
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# report and write
check -assert
tee -o [file rootname $output].stat stat -liberty $liberty
write_json $output
write_verilog -noattr [file rootname $output].v
