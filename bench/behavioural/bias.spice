* Behavioural stand-in for bring-up only, never in a signoff row
.subckt bias en ib_cmp ib_ota ib_cp vdd vss
Icmp vdd ib_cmp 20u
Iota vdd ib_ota 10u
Icp vdd ib_cp 10u
.ends bias
