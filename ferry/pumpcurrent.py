"""Pump noise at a held control voltage"""
import math

import numpy as np

from ferry import spice
from model import trim

# Open branches leave nodes between two off devices, which the BSIM-CMG
# models give no conductance, so every node gets 1 Tohm to ground.
RSHUNT = 1e12

# Find the operating point by a direct iteration, then source stepping,
# because gmin stepping on the pump prints singular-matrix warnings.
OPERATING_POINT = "optran 1 0 1 50p 100n 0"


def check_point(env, code, vctrl):
    """Raise unless the code is a pump code and vctrl lies between the rails."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= trim.CODE_MAX:
        raise ValueError(f"pump code {code!r} is not an integer from 0 to {trim.CODE_MAX}")
    if not (isinstance(vctrl, (int, float)) and math.isfinite(vctrl) and 0 < vctrl < env["vdd"]):
        raise ValueError(f"vctrl {vctrl!r} does not lie between the rails")


def code_ports():
    return " ".join(f"code{bit}" for bit in range(trim.CODE_BITS))


def code_sources(code, vdd):
    return "\n".join(f"vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(trim.CODE_BITS))


def pump_noise_deck(env, code, vctrl, frequencies):
    """Return the deck that reads the output current noise with UP and DN both on, as in each reset pulse.

    The current through the source that holds vctrl is read as a voltage on a
    noiseless 1 ohm transresistance. The default sparse solver is asked for,
    because KLU breaks .noise.
    """
    vdd = env["vdd"]
    return f"""* pump noise at code {code}, vctrl {vctrl:.6f} V
.include {env['header']}
.include {env['netlist']}
.options sparse
.option rshunt={RSHUNT}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
{code_sources(code, vdd)}
vx vctrl 0 {vctrl:.6f} ac 1
hprobe probe 0 vx 1
xbias en vref vbot vlo vmid vhi vtop ibias vdd 0 bias
xcp up upb dn dnb {code_ports()} ibias vctrl vdd 0 cp
.control
set wr_singlescale
set wr_vecnames
{OPERATING_POINT}
noise v(probe) vx {frequencies}
setplot noise1
wrdata pump_noise.dat onoise_spectrum
echo "noise_done = 1"
.endc
.end
"""


def pump_noise(env, code, vctrl, frequencies="dec 10 1e3 1e9"):
    """Return the frequencies and the pump's output current density (A^2/Hz) with both sources on."""
    check_point(env, code, vctrl)
    name = f"pump_noise_c{code}"
    folder = env["dir"] / name
    figures = spice.run(pump_noise_deck(env, code, vctrl, frequencies), folder, name, timeout=1200)
    if figures.get("noise_done") != 1:
        raise spice.SpiceError(f"{name}: the noise run did not finish")
    if "using sparse" not in (folder / f"{name}.log").read_text().lower():
        raise spice.SpiceError(f"{name}: the noise run did not use the sparse solver")
    data = spice.read_wrdata(folder / "pump_noise.dat")
    frequency, density = data["frequency"], data["onoise_spectrum"] ** 2
    if frequency.size < 2 or not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise spice.SpiceError(f"{name}: garbled noise densities")
    return frequency, density
