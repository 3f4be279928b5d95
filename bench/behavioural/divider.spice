* Behavioural stand-in for bring-up only, never in a signoff row; it divides by 8 whatever the ratio pins say
.subckt divider clk ratio0 ratio1 ratio2 en div vdd vss
Aadc [clk] [clk_d] adc
.model adc adc_bridge(in_low=0.6 in_high=0.6)
Adiv clk_d div_d divide
.model divide d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=100p fall_delay=100p)
Adac [div_d] [div] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=60p t_fall=60p)
.ends divider
