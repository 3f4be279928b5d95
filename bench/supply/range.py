from spice.core import READ, SETTLE

FAST = (0, 0.42)            # code and alpha of the highest frequency
SLOW = (7, 0.58)
READ_PER_CODE = 11e-9       # five periods or more at every code, regulated ss_hot included


def point(code, alpha, rail):
    """(code, vref) with vref at alpha of the rail."""
    return code, alpha * rail


def read_time(code):
    return READ + READ_PER_CODE * code


def length(code):
    return SETTLE + read_time(code)


def figures(fast, slow):
    """fmax_mhz and fmin_mhz from the sweep rows of the fast and slow points, and the tails' least drain voltage at
    the fast point, where vc and vref sit lowest."""
    for row, (code, _) in ((fast, FAST), (slow, SLOW)):
        if row["code"] != code:
            raise ValueError(f"a reading at code {row['code']} where code {code} was planned")
    if not fast["freq"] > slow["freq"] > 0:
        raise ValueError(f"code {FAST[0]} gives {fast['freq'] / 1e6:.2f} MHz and code {SLOW[0]} "
                         f"{slow['freq'] / 1e6:.2f} MHz")
    return {"fmax_mhz": fast["freq"] / 1e6, "fmin_mhz": slow["freq"] / 1e6, "tail_vds_mv": fast["tail_vds"] * 1e3}
