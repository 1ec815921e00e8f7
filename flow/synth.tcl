yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/sequencer
file mkdir $out

# lpflow cells carry extra supplies, probes and delay cells are not logic
set dont_use {}
foreach pattern {*lpflow* *probe* *clkdlybuf* *dlygate* *dlymetal*} {
    lappend dont_use -dont_use $pattern
}

# elaborate; SYNTHESIS takes the kit's clock-gate cell, known from its Liberty as a black box
read_liberty -lib -ignore_miss_func $liberty
read_slang -D SYNTHESIS rtl/sequencer.sv
hierarchy -check -top sequencer
synth -flatten -top sequencer
opt_clean -purge

# map to the kit
dfflibmap -liberty $liberty {*}$dont_use
opt -purge
abc -liberty $liberty {*}$dont_use
opt_clean -purge
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# every output bit gets its own buffer, so outputs that the rtl aliases switch together
iopadmap -outpad sky130_fd_sc_hd__buf_2 A:X -bits
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
read_liberty -lib -ignore_miss_func $liberty

# rst_n drives every flop: a 1x output leaves 1.6 ns edges, over the library's 1.5 ns
select -assert-count 1 w:rst_n {%ci1:+[Q]} t:sky130_fd_sc_hd__dfrtp_1 %i
chtype -set sky130_fd_sc_hd__dfrtp_4 w:rst_n {%ci1:+[Q]} t:sky130_fd_sc_hd__dfrtp_1 %i

# every cell must be a kit cell
hierarchy -check -top sequencer
select -assert-none t:$*
check -assert
tee -o $out/sequencer_syn.stat stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $out/sequencer_syn.v
