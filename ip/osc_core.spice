.include osc_branch.spice
.include comparator.spice
.include sr_latch.spice
.include tgate.spice
.include ota_miller.spice

.subckt osc_core vref band0 band1 band2 en ib_cmp ib_ota phi phib vdd vss

* COMPARATOR BIAS
Xdiode ib_cmp ib_cmp dfoot vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.32p as=5p pd=17.2u ps=26.5u  ; takes the 30 uA input, sized with the comparator tails
Xdfoot dfoot en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u  ; a ninth of each comparator footer, so the mirror sees equal drops

* BRANCHES
Xbranch_a phi en band0 band1 band2 capa vdd vss osc_branch
Xbranch_b phib en band0 band1 band2 capb vdd vss osc_branch

* COMPARATORS AND LATCH
Xcomp_a capa vc ib_cmp en resetb vdd vss comparator
Xcomp_b capb vc ib_cmp en setb vdd vss comparator
Xlatch setb resetb en phi phib vdd vss sr_latch

* OUTPUT SELECT
Xtg_a capa vosc phi phib vdd vss tgate
Xtg_b capb vosc phib phi vdd vss tgate

* INTEGRATOR
Xr1 vosc vint vss rppd w=0.5u l=36u b=0  ; 19 kohm, 10x R
Xc1 vint vc cap_cmim w=18.8u l=18.8u  ; 530 fF, tau1 = 10 ns
Xota vref vint ib_ota en vc vdd vss ota_miller

* STOPPED STATE
* vc is held at vdd while en is low, so the first half-period after start ends on the integrator and not on noise
Xpvc vc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u  ; only has to hold the unbiased OTA output
.ends osc_core
