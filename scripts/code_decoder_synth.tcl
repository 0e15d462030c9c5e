yosys -import

set liberty $::env(LIBERTY)
set out $::env(DECODER_DIR)

# READ
read_slang rtl/code_decoder.sv
hierarchy -check -top code_decoder

# GENERIC SYNTHESIS
synth -flatten -top code_decoder
opt_clean -purge

# MAP TO SG13G2 CELLS
# Delay cells look like buffers to abc. The keeper, antenna, fill and decap cells are
# kept out as well, because they have no logic function to simulate.
abc -liberty $liberty -dont_use sg13g2_dlygate* -dont_use sg13g2_sighold \
    -dont_use sg13g2_antennanp -dont_use sg13g2_fill_* -dont_use sg13g2_decap_*
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:*

# CHECK
# The cells are read as black boxes only so that check knows their pin directions.
# They are deleted again to keep the JSON to the decoder alone.
read_liberty -lib $liberty
check -assert -mapped
stat -liberty $liberty
delete =A:blackbox

# WRITE
file mkdir $out
write_json $out/code_decoder.json
write_verilog -noattr $out/code_decoder.v
