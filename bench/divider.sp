Divider count for ratios 4 to 8 at 100 and 450 MHz

.param vdd=1.2
.param period=10n
.param bit0=1 bit1=1 bit2=1
.param start=5.2n

Vsupply vdd 0 {vdd}

* INPUT DRIVERS
* Each source is the inverse of the wanted level, since a kit inverter drives every input.
Vclk_source clk_source 0 PULSE({vdd} 0 0.2n 80p 80p {period/2-80p} {period})
Xclk_driver clk clk_source vdd 0 sg13g2_inv_1
Vratio0_source ratio0_source 0 {vdd*(1-bit0)}
Vratio1_source ratio1_source 0 {vdd*(1-bit1)}
Vratio2_source ratio2_source 0 {vdd*(1-bit2)}
Xratio0_driver ratio0 ratio0_source vdd 0 sg13g2_inv_1
Xratio1_driver ratio1 ratio1_source vdd 0 sg13g2_inv_1
Xratio2_driver ratio2 ratio2_source vdd 0 sg13g2_inv_1
Ven_source en_source 0 PWL(0 {vdd} {start} {vdd} {start+80p} 0)
Xen_driver en en_source vdd 0 sg13g2_inv_1

Xdut clk ratio0 ratio1 ratio2 en div vdd 0 divider

* PFD AS LOAD
Vref_source ref_source 0 {vdd}
Xref_driver ref ref_source vdd 0 sg13g2_inv_1
Xload ref div up upb dn dnb vdd 0 pfd
Xw_div div 0 cparasitic c=8f

.control
set num_threads=1
option method=trap

let count_errors = 0
let hold_errors = 0
let swing_errors = 0
let high_least = 100

foreach f 100 450
  foreach n 4 5 6 7 8
    let ratio = $n - 1
    let b0 = ratio - 2*floor(ratio/2)
    let b1 = floor(ratio/2) - 2*floor(ratio/4)
    let b2 = floor(ratio/4)
    let clock = 1/($f*1e6)
    let start_time = 0.2e-9 + clock/2
    alterparam period = $&clock
    alterparam start = $&start_time
    alterparam bit0 = $&b0
    alterparam bit1 = $&b1
    alterparam bit2 = $&b2
    reset

    * RUN FROM THE CLEARED COUNTER
    * en rises half a clk period before the first rising edge. That edge loads the counter from
    * zero, which is the second half of the high time of div, so the first div period is one clk
    * period short and the count starts at the second div edge. The run ends half a clk period
    * after the fourth div edge is due, so a late edge is a missing edge.
    let stop = start_time + 3*$n*clock
    let step_max = clock/10
    tran 5p $&stop 0 $&step_max

    * RISING EDGES OF DIV AFTER THE FIRST
    meas tran supply find v(vdd) at=0.1n
    let half = supply/2
    let first = -1
    let second = -1
    let third = -1
    let fall = -1
    meas tran first when v(div)=$&half rise=2
    meas tran second when v(div)=$&half rise=3
    meas tran third when v(div)=$&half rise=4
    meas tran fall when v(div)=$&half fall=3
    meas tran held max v(div) from=0 to=$&start_time
    meas tran top max v(div) from=$&start_time to=$&stop
    meas tran bottom min v(div) from=$&start_time to=$&stop

    * CLK EDGES IN EACH OF TWO DIV PERIODS
    let count = floor((second - first)/clock + 0.5)
    let count_next = floor((third - second)/clock + 0.5)
    if first < 0 | second < 0
      let count = -1
    end
    if first < 0 | second < 0 | third < 0 | count <> $n | count_next <> $n
      let count_errors = count_errors + 1
    end
    if held > half
      let hold_errors = hold_errors + 1
    end
    if top < 0.95*supply | bottom > 0.05*supply
      let swing_errors = swing_errors + 1
    end
    let high_periods = (fall - second)/clock
    if fall < second
      let high_periods = 0
    end
    if high_periods < high_least
      let high_least = high_periods
    end
    echo "n{$n}_f$f = $&count"
  end
end

* FIGURES
echo "count_errors = $&count_errors"
echo "hold_errors = $&hold_errors"
echo "swing_errors = $&swing_errors"
echo "high_periods_least = $&high_least"
rusage time
.endc

.end
