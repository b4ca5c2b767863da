* reg_cosim: the register's hook-up, lines for the top netlist (spice/pommel.spice), not a cell.
* pommel_reg (rtl/pommel_reg.sv) runs in Icarus Verilog inside ngspice through d_cosim.
* Analog pins csn sclk sdi rst_n (0 / vddl) -> adc_bridge -> d_cosim -> dac_bridge -> hiz_l test_l
* (0 / vddl), which feed the lvlshift instances (their sg13_lv inverter on vddl is the register's
* output cell). The .vvp is built by the Makefile (iverilog -g2012) into build/rtl/; $ROOT is
* replaced by the project's root by signoff. ivlng.so and ivlng.vpi come from ngspice's lib
* folder, libvvp.so from the OS search path or that folder.
* d_cosim maps ports by the module's declaration order: inputs csn sclk sdi rst_n, outputs
* hiz test.
* Reset: the Icarus shim sets each input before any Verilog process waits on it, so nothing
* at time 0 is an edge, and an rst_n held low from time 0 never resets the register. A bench
* starts rst_n at vddl and pulls it low after t = 0 (e.g. 50-250 ns). Until then the register
* holds x, which d_cosim shows as 0 V (its outputs start at 0 and it passes on changes only).
* Bridges: one threshold at vddl/2 (in_low = in_high), so a slow edge never reads as x, which
* Verilog would take as two edges. Delays set here, not left at XSPICE's 1 ns: input buffer
* 0.1 ns, clock-to-q 0.4 ns (about the kit's sg13g2_dfrbp_1, slow corner, light load), 0.2 ns
* edges.
* out_undef = vddl/2: an x that reaches the DAC bridge shows as a mid level on hiz_l or test_l.
* The bridges' levels are the corner's {vddl}, not the vddl node: a supply-ramp bench sees the
* register powered throughout; lvlshift's sg13_lv inverters are what follow the vddl node (R6).
Areg_in [csn sclk sdi rst_n] [reg_csn_d reg_sclk_d reg_sdi_d reg_rst_n_d] reg_adc
.model reg_adc adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=0.1n fall_delay=0.1n)
Areg [reg_csn_d reg_sclk_d reg_sdi_d reg_rst_n_d] [reg_hiz_d reg_test_d] reg_icarus
.model reg_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pommel_reg.vvp"] delay=0.4n
Areg_out [reg_hiz_d reg_test_d] [hiz_l test_l] reg_dac
.model reg_dac dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=0.2n t_fall=0.2n)
