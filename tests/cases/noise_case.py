"""Noise sweeps in ngspice's ASCII rawfile form for the devices of noise_deck.sp, with known group spectra."""
import math
from pathlib import Path

DECK = Path(__file__).resolve().parent / "noise_deck.sp"
GAIN = 1000.0

# each device's noise source total as ngspice names it, and the group the nets put it in
DEVICES = {
    "r.xplate.rab": "plate",
    "r.xplate.rbc": "plate",
    "rrst": "bench",
    "n.xctrl.xbuf_c.xn0.nsg13_lv_nmos": "control drivers",
    "n.xdut.xbias.xmni.nsg13_hv_nmos": "plate bias",
    "n.xdut.xbias.xmns1.nsg13_hv_nmos": "tail",
    "n.xdut.xbias.xrv.nr1": "bias, other",
    "n.xdut.xspin.xmpo.nsg13_hv_pmos": "plate bias",
    "n.xdut.xspin.xrb.nr1": "plate bias",
    "n.xdut.xspin.xmr1b.nsg13_hv_nmos": "read switches",
    "n.xdut.xspin.xmr1d.nsg13_hv_nmos": "read switches",
    "r.xdut.xstage1.xcin1a.r1": "Cin",
    "r.xdut.xstage1.xcin2a.r1": "Cin",
    "r.xdut.xstage1.xcfb1.r1": "Cfb",
    "n.xdut.xstage1.xmfa1n.nsg13_hv_nmos": "feedback chopper",
    "n.xdut.xstage1.xmt1.nsg13_hv_nmos": "settle switches",
    "n.xdut.xstage1.xmr1a.nsg13_hv_pmos": "pseudo-resistors",
    "n.xdut.xstage1.xmr1b.nsg13_hv_pmos": "pseudo-resistors",
    "n.xdut.xstage1.xmp1a.nsg13_hv_pmos": "input pair",
    "n.xdut.xstage1.xmp2a.nsg13_hv_pmos": "input pair",
    "n.xdut.xstage1.xmpt.nsg13_hv_pmos": "tail",
    "n.xdut.xstage1.xmnb.nsg13_hv_nmos": "stage1 bias and CMFB",
    "n.xdut.xstage1.xmns1.nsg13_hv_nmos": "folding sinks",
    "n.xdut.xstage1.xmns2.nsg13_hv_nmos": "folding sinks",
    "n.xdut.xstage1.xmd1.nsg13_hv_nmos": "demodulator",
    "n.xdut.xstage1.xmq1.nsg13_hv_nmos": "injection chopper",
    "n.xdut.xstage1.xmcn1.nsg13_hv_nmos": "cascodes",
    "n.xdut.xstage1.xms1.nsg13_hv_pmos": "output-side sources",
    "n.xdut.xstage1.xmu1.nsg13_hv_pmos": "output-side chopper",
    "n.xdut.xstage1.xmcp1.nsg13_hv_pmos": "cascodes",
    "n.xdut.xstage1.xmca1.nsg13_hv_pmos": "stage1 bias and CMFB",
    "n.xdut.xstage2.xmna.nsg13_hv_nmos": "stage2",
    "n.xdut.xstage2.xrza.nr1": "stage2",
    "n.xdut.xsense.xmi1.nsg13_hv_pmos": "sense transconductor",
    "n.xdut.xsense.xmci1.nsg13_hv_nmos": "sense choppers",
    "n.xdut.xint_i.xmip.nsg13_hv_pmos": "integrators",
    "n.xdut.xstage1.xmrefi.nsg13_hv_pmos": "feedback transconductors",
    "n.xdut.xstage1.xmtai.nsg13_hv_pmos": "feedback transconductors",
    "n.xdut.xstage1.xmai.nsg13_hv_pmos": "feedback transconductors",
    "n.xdut.xstage1.xrdegi.nr1": "feedback transconductors",
    "n.xdut.xstage1.xmsapi.nsg13_hv_nmos": "feedback transconductors",
    "n.xdut.xstage1.xmnd.nsg13_hv_nmos": "stage1 bias and CMFB",
}

PARAMETERS = {
    "temperature": 25,
    "blanked_fraction": 0.1875,
    "phase_time": 25e-6,
    "spin_frequency": 10e3,
    "signal_frequency": 1e3,
    "last_harmonic": 3,
    "sample_capacitance": 20e-12,
}


def frequencies(parameters=PARAMETERS):
    spin, signal = parameters["spin_frequency"], parameters["signal_frequency"]
    sidebands = [k * spin + side * signal for k in range(1, int(parameters["last_harmonic"]) + 1, 2) for side in (-1, 1)]
    return [signal] + sidebands


def members(group):
    return [device for device, owner in DEVICES.items() if owner == group]


def parameter_lines(parameters=PARAMETERS):
    return [f"{name} = {value:.10e}" for name, value in parameters.items()]


def rawfile(spectra, parameters=PARAMETERS, skip=()):
    """An ASCII rawfile whose groups have the given input-referred spectra (V^2/Hz, a function of frequency).

    A group's power is shared equally by its devices; groups not given make no noise. Each device has one
    extra source, which must not be counted again. Frequencies and devices in SKIP are left out.
    """
    devices = [device for device in DEVICES if device not in skip]
    names = ["frequency", "inoise_spectrum"]
    for device in devices:
        names += [f"onoise_{device}", f"onoise_{device}_thermal"]
    names.append("onoise_spectrum")
    rows = []
    for frequency in frequencies(parameters):
        if frequency in skip:
            continue
        values = []
        for device in devices:
            group = DEVICES[device]
            power = spectra[group](frequency) / len(members(group)) if group in spectra else 0.0
            values += [GAIN * math.sqrt(power), 0.8 * GAIN * math.sqrt(power)]
        total = math.sqrt(sum(value ** 2 for value in values[::2]))
        rows.append([frequency, total / GAIN] + values + [total])
    lines = ["Title: noise grouping case", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def white(level):
    return lambda frequency: level


def flicker(level_at_1k):
    return lambda frequency: level_at_1k * 1e3 / frequency
