* Behavioural stand-in for bring-up only, never in a signoff row
.subckt out_buffer in out vdd vss
Bout drive vss V = v(in)
Rout drive out 200
.ends out_buffer
