yosys -import

set liberty $::env(LIBERTY)

read_slang rtl/selector.sv --top selector
hierarchy -check -top selector
synth -top selector -flatten
read_liberty -lib $liberty

# flip-flops keep their register names because benches set their states by name
dfflibmap -liberty $liberty
yosys rename -wire -suffix _reg t:sg13g2_df*

abc -liberty $liberty
opt_clean -purge

# each output port gets its own driver because the SPICE writer joins no ports
insbuf -buf sg13g2_buf_1 A X
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
tee -o $::env(REPORT) stat -liberty $liberty
write_json $::env(NETLIST)
write_verilog -noattr $::env(VERILOG)
