* Behavioural stand-in for bring-up only, never in a signoff row
.subckt pump up upb dn dnb cp_en preset ib vout vz vdd vss
Bout vout vss I = 7.5u*((v(up) > 0.6) - (v(dn) > 0.6))*(v(cp_en) > 0.6) + (v(preset) > 0.6)*(v(vout) - 0.5*v(vdd))/2k
Bz vz vss I = (v(preset) > 0.6)*(v(vz) - 0.5*v(vdd))/2k
Rib ib vss 60k
.ends pump
