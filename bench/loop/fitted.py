import re

from spice.pll import RATIO


def control_line(vdd, vref, frequency, gain):
    """Breakpoints of the d_osc control characteristic: the fitted line over vref ± 0.2 V, or over a narrower span
    that keeps it above a quarter of the frequency, and flat beyond, since d_osc extrapolates its last segments."""
    span = min(0.2, 0.75 * frequency / abs(gain)) if gain else 0.2
    low, high = vref - span, vref + span
    voltages = [low - vdd, low, high, high + vdd]
    frequencies = [frequency + gain * (low - vref)] * 2 + [frequency + gain * (high - vref)] * 2
    return voltages, frequencies


def rail_load(load):
    """Kit NMOS copy of the comparators' bias diode, load times its width, with its footer on en, that draws the
    core's mean current from vddc."""
    width, fingers = 16 * load, max(1, round(4 * load))
    foot, foot_fingers = 4 * load, max(1, round(load))
    return (f"Xload vdd ib_cmp load_foot vss sg13_lv_nmos w={width:.4g}u l=0.5u ng={fingers} ad={0.145 * width:.4g}p "
            f"as={0.3125 * width:.4g}p pd={1.075 * width:.4g}u ps={1.656 * width:.4g}u  ; the core's mean current\n"
            f"Xload_foot load_foot en vss vss sg13_lv_nmos w={foot:.4g}u l=0.13u ng={foot_fingers} ad={0.48 * foot:.4g}p "
            f"as={0.48 * foot:.4g}p pd={2.24 * foot:.4g}u ps={2.24 * foot:.4g}u")


def fitted_models(folder, vdd, band, vref, frequency, gain, delay, swing, load, rail):
    """Behavioural oscillator and divider fitted at this corner: frequency against vref at the band with the core's
    rail at rail, and the divider's delay, both from the transistor search runs, with the oscillator's mean current
    from vddc drawn through a copy of the comparators' bias diode load times its width."""
    folder.mkdir(parents=True, exist_ok=True)
    osc = folder / "osc_core_fitted.spice"
    divider = folder / "divider_fitted.spice"
    voltages, frequencies = control_line(vdd, vref, frequency, gain)
    # The bias outputs carry the diodes and footers of the core's comparator and integrator mirrors, so that the
    # bias cell sees the load that it has in the PLL. The load on vddc keeps the rail, and the filter's upper plates
    # on it, where the transistor core holds them: without it vddc rises by the pass device's drop, 1 to 3 mV, and
    # takes vref with it.
    osc.write_text(f"""* Oscillator at band {band}, fitted from the transistor search runs: {frequency / 1e6:.6f} MHz at {vref:.6f} V, {gain / 1e6:.3f} MHz/V
.subckt osc_core vref band0 band1 band2 en ib_cmp ib_ota phi phib vdd vss
Balpha control vss V={rail:.6f}*v(vref,vss)/max(v(vdd,vss),0.1)  ; the core runs on vref/vddc, its line on vref at vddc {rail:.5f} V
Aosc control phi_d osc
.model osc d_osc(cntl_array=[{" ".join(f"{v:.9g}" for v in voltages)}] freq_array=[{" ".join(f"{f:.9g}" for f in frequencies)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
Ainv phi_d phib_d inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
Adac [phi_d phib_d] [phi phib] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
Xdiode_cmp ib_cmp ib_cmp dfoot_cmp vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.32p as=5p pd=17.2u ps=26.5u  ; the core's comparator bias diode
Xdfoot_cmp dfoot_cmp en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u  ; and its footer
Xdiode_ota ib_ota ib_ota dfoot_ota vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.32p as=5p pd=17.2u ps=26.5u  ; the integrator's bias diode
Xdfoot_ota dfoot_ota en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u  ; and its footer
{rail_load(load)}
.ends osc_core
""")
    # the dac crosses mid-supply half its edge after the event
    event_delay = max(delay - swing / 2, 1e-12)
    divider.write_text(f"""* Divide by {RATIO}, with the delay of {delay * 1e12:.1f} ps from phi through the level shifter and the transistor divider, and the divider's edges
.subckt divider clk ratio0 ratio1 ratio2 en div vdd vss
Aadc [clk] [clk_d] adc
.model adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
Adiv clk_d div_d divide
.model divide d_fdiv(div_factor={RATIO} high_cycles={RATIO // 2} i_count=0 rise_delay={event_delay:.4e} fall_delay={event_delay:.4e})
Adac [div_d] [div] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise={swing:.4e} t_fall={swing:.4e})
.ends divider
""")
    return [osc, divider]


def fitted_state(state, vref):
    """The nodes of a transistor state that the fitted run keeps, with vref and vz at vref: the fitted run has no
    level shifter, and its fitted oscillator and divider have none of the transistor cells' inner nodes."""
    # KLU refuses .ic on the nodes that the XSPICE bridges drive, so phi and phib start free
    start = {node: value for node, value in state.items() if node.startswith("xpll.")
             and not re.match(r"xpll\.(xosc\.|xdivider\.|xbuffer\.|xrestore\.|xfilter\.|phi$|phib$|clock$)", node)}
    start["xpll.vref"] = start["xpll.vz"] = vref
    return start
