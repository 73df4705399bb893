# Decoder synthesis to sg13g2_stdcell

set liberty "$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
file mkdir build/decoder

# Read the cells and the design
yosys read_liberty -lib $liberty
yosys read_slang rtl/decoder.sv --top decoder
yosys hierarchy -check -top decoder

# Synthesize and map
yosys synth -top decoder -flatten
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Buffer outputs that share a net, since SPICE cannot join two ports
yosys opt_clean -purge
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

# Check and write
yosys check -assert
yosys tee -o build/decoder/stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec build/decoder/decoder.v
