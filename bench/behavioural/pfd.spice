* Behavioural stand-in for bring-up only, never in a signoff row
.subckt pfd ref div up upb dn dnb vdd vss
Aadc [ref div] [ref_d div_d] adc
.model adc adc_bridge(in_low=0.6 in_high=0.6)
Aone one pullup
.model pullup d_pullup
Azero zero pulldown
.model pulldown d_pulldown
Aup one ref_d zero reset up_d upb_d dff
Adn one div_d zero reset dn_d dnb_d dff
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
Aand [up_d dn_d] reset and
.model and d_and(rise_delay=250p fall_delay=20p)
Adac [up_d upb_d dn_d dnb_d] [up upb dn dnb] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.ends pfd
