* devglass count logic for ngspice, run in Icarus through d_cosim
* make rtl compiles the design into build/devglass_count.vvp

.subckt count_logic clk clk_ref rst_n start win_short scan_out done vss

* Clock tree estimate
* 20 clk-domain flops at about 2 fF of clock pin each, plus routing.
Cw_clk clk vss 60f

* Pins into the logic
aadc [%vd(clk vss) %vd(clk_ref vss) %vd(rst_n vss) %vd(start vss) %vd(win_short vss)]
+ [clk_d clk_ref_d rst_n_d start_d win_short_d] count_logic_adc
.model count_logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* RTL
* The first node of each list is the MSB of the wrapper's vector. ngspice
* lowers the case of the sim_args path, and Icarus then hangs on a file it
* cannot find, so a hand run from a path with capitals needs a link.
alogic [clk_d clk_ref_d rst_n_d start_d win_short_d] [scan_out_d done_d] count_logic_rtl
.model count_logic_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/devglass_count.vvp"] delay=100p)

* Pins out of the logic
adac [scan_out_d done_d] [%vd(scan_out vss) %vd(done vss)] count_logic_dac
.model count_logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)

.ends count_logic
