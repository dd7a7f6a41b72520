"""Types out the headroom decks of the two conveyor cells from their schematics.

    python3 benches/blocks/headroom.py

Each deck lists every MOS of the conveyor and of the bias block that must be saturated, so
the device lines are written by this script and the decks are committed beside it.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Devices that are off or in triode in normal operation, with the reason printed in the deck.
LEFT_OUT = {
    "XMLP": "gate clamp detector, its sink in triode until overdrive",
    "XMLPS": "gate clamp detector sink, in triode until overdrive",
    "XMLPF": "gate clamp follower, off until overdrive",
    "XMLN": "gate clamp detector, its source in triode until overdrive",
    "XMLNS": "gate clamp detector source, in triode until overdrive",
    "XMLNF": "gate clamp follower, off until overdrive",
    "XNST1": "start-up diode, reverse-biased once running",
}

# Input pairs hand over across the swing by design, so each pair counts only where its tail
# carries at least 90 % of its current at Y = vdd/2, where both pairs conduct. The tails
# themselves leave saturation at the hand-over and are left out.
PAIRS = {
    "XMNT": ["XMN1", "XMN2"],
    "XMPT": ["XMP1", "XMP2"],
}

# The receding half of the class-AB stage carries a few per cent of the output at the ends of
# the swing, so each class-AB device counts while it carries at least half of its quiescent
# current, taken at Y = vdd/2.
CLASS_AB = [
    "XMXP", "XMXPC", "XMZPP", "XMZPPC", "XMZNP", "XMZNPC", "XMMNI", "XMMNIC", "XMMNO", "XMMNOC",
    "XMXN", "XMXNC", "XMZPN", "XMZPNC", "XMZNN", "XMZNNC", "XMMPI", "XMMPIC", "XMMPO", "XMMPOC",
    "XMAP", "XMAN", "XMFP", "XMFN",
]

Y_LEVELS = ["0.3", "0.9", "1.5"]
CURRENTS = [("full", "1"), ("tenth", "0.1")]


def mos_devices(path, cell):
    devices = []
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise SystemExit(f"headroom: no kit model on {words[0]} in {path}")
        if "fet" in model:
            devices.append((words[0], model))
    if not devices:
        raise SystemExit(f"headroom: no MOS found in {cell} of {path}")
    return devices


def probe(instance, device, model):
    return f"@m.{instance}.{device.lower()}.m{model}"


def check_lines(instance, device, model, group):
    at = probe(instance, device, model)
    name = f"{instance}.{device}"
    return [
        f"let vds = abs({at}[vds])",
        f"let vdsat = abs({at}[vdsat])",
        "let need = (vdsat gt thermal4)*vdsat + (vdsat le thermal4)*thermal4",
        "let mg = 1000*(vds - need)",
        f"if mg < {group}",
        f"  let {group} = mg",
        f"  set {group}_device = {name}",
        "end",
    ]


def deck(cell):
    conveyor = mos_devices(ROOT / "circuits" / f"{cell}.spice", cell)
    bias = mos_devices(ROOT / "circuits" / "bias.spice", "bias")
    models = dict(conveyor)
    ports = "vdd vss y x xs bn bp cn cp" if cell == "ccii_vi" else "vdd vss y x xs zp zn bn bp cn cp"
    lines = [
        f"{cell} headroom: X quiescent current and the lowest saturation margin at two bias currents",
        "",
        "* SUPPLY AND BIAS",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vcm cm 0 {vdd/2}",
        "Iref iref 0 0.5u",
        "Xbias vdd vss iref bn bp cn cp vref bias",
        "",
        "* CONVEYOR AND R0",
        "* R0 is a string of a 1x and a 9x segment. The 9x segment is shorted at full current and used",
        "* at a tenth of it, as the resistors of the 500 Hz mode are. The string is res_high_po, because",
        "* a res_xhigh_po string of this length led the DC solver to its false solution near -2.5 kV.",
        "Vy y 0 0.9",
        f"Xdut {ports.replace('xs', 'x')} {cell}".replace(" y x x ", " y x x "),
        "Vix x r0a 0",
        "XR0A r0a r0b vss sky130_fd_pr__res_high_po_0p35 L=447",
        "XR0B r0b cm vss sky130_fd_pr__res_high_po_0p35 L=4026",
        "Rshort r0b cm 1m",
    ]
    if cell == "ccii":
        lines += ["Vzp zp cm 0", "Vzn zn cm 0"]
    lines += [
        "",
        "* THERMAL VOLTAGE",
        "Bthermal thermal 0 V = 8.617333e-5*(temper + 273.15)",
        "",
        "* LEFT OUT",
    ]
    for device, reason in LEFT_OUT.items():
        if device in models or device in dict(bias):
            lines.append(f"* {device}: {reason}")
    lines += [
        "* XMNT, XMPT: input-pair tails, out of saturation at the hand-over by design",
        "* XMN1, XMN2, XMP1, XMP2: counted only where their tail carries 90 % of its current at vdd/2",
        "* X devices, copies, mirrors, their cascodes and the floating source: counted while they",
        "* carry at least half of their quiescent current",
        "",
        ".control",
        "set num_threads=1",
        "",
        "foreach level 1 0.1",
        "  if $level = 1",
        "    alter iref dc = 0.5u",
        "    alter rshort = 1m",
        "  else",
        "    alter iref dc = 0.05u",
        "    alter rshort = 1e15",
        "  end",
        "",
        "  * QUIESCENT REFERENCE",
        "  op",
        "  let half = v(cm)",
        "  alter vy dc = $&half",
        "  op",
        "  let thermal4 = 4*v(thermal)",
    ]
    for device in [*CLASS_AB, *PAIRS]:
        if device in models:
            lines.append(f"  let q = abs({probe('xdut', device, models[device])}[id])")
            lines.append(f"  set q_{device.lower()} = \"$&q\"")
    lines += [
        f"  let ixq_na = 1e9*abs({probe('xdut', 'XMXN', models['XMXN'])}[id])",
        f"  let ixqp_na = 1e9*abs({probe('xdut', 'XMXP', models['XMXP'])}[id])",
        "  if $level = 1",
        "    echo \"ixq_na_full = $&ixq_na\"",
        "    echo \"ixqp_na_full = $&ixqp_na\"",
        "  else",
        "    echo \"ixq_na_tenth = $&ixq_na\"",
        "    echo \"ixqp_na_tenth = $&ixqp_na\"",
        "  end",
        "",
        "  foreach level_y 0.3 0.9 1.5",
        "    alter vy dc = $level_y",
        "    op",
        "    let thermal4 = 4*v(thermal)",
        "    let conveyor = 1e6",
        "    let biasing = 1e6",
        "    set conveyor_device = none",
        "    set biasing_device = none",
        "",
    ]
    body = []
    for device, model in conveyor:
        if device in LEFT_OUT:
            continue
        if device in PAIRS:
            continue
        tail = next((t for t, pair in PAIRS.items() if device in pair), None)
        if tail is not None:
            body += [
                f"let tail = abs({probe('xdut', tail, models[tail])}[id])",
                f"if tail ge 0.9*$q_{tail.lower()}",
                *["  " + line for line in check_lines("xdut", device, model, "conveyor")],
                "end",
            ]
        elif device in CLASS_AB:
            body += [
                f"let on = abs({probe('xdut', device, model)}[id])",
                f"if on ge 0.5*$q_{device.lower()}",
                *["  " + line for line in check_lines("xdut", device, model, "conveyor")],
                "end",
            ]
        else:
            body += check_lines("xdut", device, model, "conveyor")
    for device, model in bias:
        if device in LEFT_OUT:
            continue
        body += check_lines("xbias", device, model, "biasing")
    lines += ["    " + line for line in body]
    lines += [
        "",
        "    set tag = none",
    ]
    for level, scale in CURRENTS:
        for y in Y_LEVELS:
            lines += [
                f"    if $level = {scale}",
                f"      if $level_y = {y}",
                f"        set tag = {level}_y{y.replace('.', '')}",
                "      end",
                "    end",
            ]
    lines += [
        "    echo \"margin_mv_$tag = $&conveyor\"",
        "    echo \"bias_margin_mv_$tag = $&biasing\"",
        "    echo \"lowest, $tag: $conveyor_device, $biasing_device\"",
        "  end",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# FOLLOWER
# The tail switch steers the PMOS tail between the fold and the NMOS tail, so the switch, both
# tails and the switch's diode leave saturation at the hand-over by design. Each input device
# counts while it carries a quarter of the PMOS tail's current.
FOLLOWER_LEFT_OUT = {
    "XMP3": "PMOS tail, in triode at the top of the swing by design",
    "XMN3": "NMOS tail, off at the bottom of the swing by design",
    "XMP14": "tail switch", "XMP15": "tail switch", "XMP16": "tail switch",
    "XMN16": "tail switch diode",
    "XMN13": "gate clamp, off", "XMP13": "gate clamp, off",
    "XMN14": "lower half of a sink drawn as two devices in series, in triode by design",
    "XMN15": "lower half of a sink drawn as two devices in series, in triode by design",
}
FOLLOWER_PAIRS = ["XMP1", "XMP2", "XMN1", "XMN2"]
FOLLOWER_CLASS_AB = ["XMP12", "XMN12", "XMP8", "XMN8"]


def follower_deck():
    follower = mos_devices(ROOT / "circuits" / "follower.spice", "follower")
    models = dict(follower)
    tail = probe("xdut", "XMP3", models["XMP3"])
    lines = [
        "follower headroom: lowest saturation margin as the ADC driver over the swing",
        "",
        "* SUPPLY AND BIAS",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Iref iref 0 0.5u",
        "Xbias vdd vss iref bn bp cn cp vref bias",
        "",
        "* DRIVER WITH ITS SAMPLER HELD IN TRACK",
        "Vin in 0 {vdd/2}",
        "Xdut vdd vss in out fb bn bp cn cp follower",
        "Vprobe out fb 0",
        ".include benches/sampler.spice",
        "Vclk clock 0 {vdd}",
        "Vclkb clockb 0 0",
        "Rclk clock clk 1k",
        "Rclkb clockb clkb 1k",
        "Xsampler vdd vss out hold clk clkb sampler",
        "",
        "* THERMAL VOLTAGE",
        "Bthermal thermal 0 V = 8.617333e-5*(temper + 273.15)",
        "",
        "* LEFT OUT",
    ]
    lines += [f"* {device}: {reason}" for device, reason in FOLLOWER_LEFT_OUT.items()]
    lines += [
        "* XMP1, XMP2, XMN1, XMN2: counted while they carry a quarter of the PMOS tail's current",
        "* XMP12, XMN12, XMP8, XMN8: counted while they carry half of their quiescent current",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let half = v(vdd)/2",
        "set half_volts = \"$&half\"",
        "alter vin dc = $&half",
        "op",
    ]
    for device in FOLLOWER_CLASS_AB:
        lines += [f"let q = abs({probe('xdut', device, models[device])}[id])", f"set q_{device.lower()} = \"$&q\""]
    lines += ["", "foreach shift -0.5 0 0.5", "  let level = $half_volts + $shift", "  alter vin dc = $&level", "  op",
              "  let thermal4 = 4*v(thermal)", "  let driver = 1e6", "  set driver_device = none", ""]
    body = [f"let tail = abs({tail}[id])"]
    for device, model in follower:
        if device in FOLLOWER_LEFT_OUT:
            continue
        at = probe("xdut", device, model)
        if device in FOLLOWER_PAIRS:
            body += [f"let on = abs({at}[id])", "if on ge 0.25*tail",
                     *["  " + line for line in check_lines("xdut", device, model, "driver")], "end"]
        elif device in FOLLOWER_CLASS_AB:
            body += [f"let on = abs({at}[id])", f"if on ge 0.5*$q_{device.lower()}",
                     *["  " + line for line in check_lines("xdut", device, model, "driver")], "end"]
        else:
            body += check_lines("xdut", device, model, "driver")
    lines += ["  " + line for line in body]
    lines += [
        "",
        "  if $shift lt 0",
        "    echo \"margin_mv_low = $&driver\"",
        "  end",
        "  if $shift = 0",
        "    echo \"margin_mv_mid = $&driver\"",
        "  end",
        "  if $shift gt 0",
        "    echo \"margin_mv_high = $&driver\"",
        "  end",
        "  echo \"lowest, $shift: $driver_device\"",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    for cell in ("ccii", "ccii_vi"):
        path = ROOT / "benches" / "blocks" / f"{cell}_headroom.spice"
        path.write_text(deck(cell))
        print(f"wrote {path.relative_to(ROOT)}")
    path = ROOT / "benches" / "blocks" / "follower_headroom.spice"
    path.write_text(follower_deck())
    print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
