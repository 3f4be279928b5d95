.subckt loop_filter vout vz vdd vss

* ZERO RESISTOR
Xrz vout vz vss rppd w=2u l=61.6u b=0 ; 8 kOhm, 2 um wide so that edge variation moves it little

* ZERO CAPACITOR, HALF TO EACH RAIL
* 14 plates of 69 um x 69 um (7.15 pF each, under the 8 pF plate limit) make 100 pF a side
Xczl1 vz vss cap_cmim w=69u l=69u
Xczl2 vz vss cap_cmim w=69u l=69u
Xczl3 vz vss cap_cmim w=69u l=69u
Xczl4 vz vss cap_cmim w=69u l=69u
Xczl5 vz vss cap_cmim w=69u l=69u
Xczl6 vz vss cap_cmim w=69u l=69u
Xczl7 vz vss cap_cmim w=69u l=69u
Xczl8 vz vss cap_cmim w=69u l=69u
Xczl9 vz vss cap_cmim w=69u l=69u
Xczl10 vz vss cap_cmim w=69u l=69u
Xczl11 vz vss cap_cmim w=69u l=69u
Xczl12 vz vss cap_cmim w=69u l=69u
Xczl13 vz vss cap_cmim w=69u l=69u
Xczl14 vz vss cap_cmim w=69u l=69u
Xczh1 vz vdd cap_cmim w=69u l=69u
Xczh2 vz vdd cap_cmim w=69u l=69u
Xczh3 vz vdd cap_cmim w=69u l=69u
Xczh4 vz vdd cap_cmim w=69u l=69u
Xczh5 vz vdd cap_cmim w=69u l=69u
Xczh6 vz vdd cap_cmim w=69u l=69u
Xczh7 vz vdd cap_cmim w=69u l=69u
Xczh8 vz vdd cap_cmim w=69u l=69u
Xczh9 vz vdd cap_cmim w=69u l=69u
Xczh10 vz vdd cap_cmim w=69u l=69u
Xczh11 vz vdd cap_cmim w=69u l=69u
Xczh12 vz vdd cap_cmim w=69u l=69u
Xczh13 vz vdd cap_cmim w=69u l=69u
Xczh14 vz vdd cap_cmim w=69u l=69u

* POLE CAPACITOR, HALF TO EACH RAIL
Xcpl vout vss cap_cmim w=31.6u l=31.6u ; 1.5 pF
Xcph vout vdd cap_cmim w=31.6u l=31.6u ; 1.5 pF

* WIRE LOADS
Xw_vout vout vss cparasitic c=10f ; runs across the plate array to the oscillator
Xw_vz vz vss cparasitic c=20f ; spans both plate banks

.ends loop_filter
