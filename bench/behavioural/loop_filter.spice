* Behavioural stand-in for bring-up only, never in a signoff row
.subckt loop_filter vout vz vdd vss
Rz vout vz 8k
Cz1 vz vdd 100p
Cz2 vz vss 100p
Cp1 vout vdd 1.5p
Cp2 vout vss 1.5p
.ends loop_filter
