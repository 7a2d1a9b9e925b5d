# Synthesis of the logic to sky130_fd_sc_hd (yosys -c rtl/synth.tcl, from the project root)

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/rtl
set sources {
    rtl/outer_counter.sv
    rtl/decoder.sv
    rtl/conversion_control.sv
    rtl/tailtimer_logic.sv
}

# Power-domain and probe cells are left out, as in the kit's flow.
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# Read with the d_cosim wrapper on top
yosys read_liberty -lib $liberty
yosys read_slang --keep-hierarchy --top tailtimer_cosim {*}$sources

# read_slang names each kept module after its instance path.
yosys rename {tailtimer_logic$tailtimer_cosim.logic_core} tailtimer_logic
yosys chtype -set tailtimer_logic tailtimer_cosim/logic_core
yosys hierarchy -check -top tailtimer_cosim
yosys setattr -mod -set keep_hierarchy 1 tailtimer_logic

# Map
yosys synth -top tailtimer_cosim -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys setundef -zero
yosys splitnets
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X

yosys check -assert
yosys tee -o $out/tailtimer_logic.stat stat -liberty $liberty

# Write the macro alone, then with the wrapper for the d_cosim image
yosys select tailtimer_logic
yosys write_verilog -noattr -selected $out/tailtimer_logic.v
yosys select -clear
yosys write_verilog -noattr $out/tailtimer_cosim.v
