import math

from model.oscillator import steady_x

F_OUT = 200e6
SEARCH_ALPHA = 0.5          # the preset level of the band search
WINDOW = (0.42, 0.58)
SEARCH_CODES = range(4)     # the 200 MHz setting lies in codes 0 to 2 at every corner
FREQ_TOLERANCE = 1e-3


def search_code(frequencies, target=F_OUT):
    """The highest code whose frequency at the search level reaches target, from {code: frequency} of the codes
    from 0 up to one that falls short of it. Where code 0 falls short too, the search keeps no bit and ends at
    code 0, as the logic's does."""
    codes = sorted(frequencies)
    if codes != list(range(len(codes))):
        raise ValueError(f"the search needs codes 0 up without a gap, not {codes}")
    if any(frequencies[code + 1] >= frequencies[code] for code in codes[:-1]):
        raise ValueError("the frequency at the search level does not fall with the code")
    reaching = [code for code in codes if frequencies[code] >= target]
    code = reaching[-1] if reaching else 0
    if code == codes[-1] and code < 7:
        raise ValueError(f"code {code}, the last one run, still reaches {target / 1e6:g} MHz")
    return code


def second_alpha(frequency, target=F_OUT):
    """The end of the tuning window on the side of target, from the frequency at the search level."""
    return WINDOW[1] if frequency >= target else WINDOW[0]


def alpha_of_x(x):
    """Inverse of steady_x."""
    if not x > 0:
        raise ValueError(f"x {x} is not positive")
    return 1 - (1 - math.exp(-x)) / x


def vref_for(points, rail, target=F_OUT):
    """vref for target from the two (vref, frequency) points nearest it, with the half-period taken as a straight
    line in x = steady_x(vref/rail), whose offset carries the comparator delay and R1's load."""
    if len(points) < 2:
        raise ValueError("two points are needed")
    (vref_a, freq_a), (vref_b, freq_b) = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    x_a, x_b = steady_x(vref_a / rail), steady_x(vref_b / rail)
    if x_a == x_b or freq_a == freq_b:
        raise ValueError("the two points share a vref or a frequency")
    slope = (1 / freq_a - 1 / freq_b) / (x_a - x_b)
    if slope <= 0:
        raise ValueError("the frequency does not fall as vref rises")
    x = x_a + (1 / target - 1 / freq_a) / slope
    return alpha_of_x(x) * rail


def near(frequency, target=F_OUT, tolerance=FREQ_TOLERANCE):
    return abs(frequency / target - 1) <= tolerance
