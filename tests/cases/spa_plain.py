"""Plain deck of the switched preamplifier at the hand point: both halves, ideal tails and lines, rppd resistors."""

from pantas import sizing

SAMPLES_PER_PERIOD = 64
SETTLE_PERIODS = 2
RECORD_PERIODS = 4


def deck(corner, models, spa, currents, levels, extra_ff=0.0, analysis="ac", frequency_ghz=1.0, amplitude_v=0.25):
    """spa is the sizing point's [spa] table; currents holds the corner's spa_main and spa_aux tails in mA;
    levels holds input, quad_high and quad_low in volts. amplitude_v is the differential peak."""
    widths = {key: spa[f"{key}_w"] for key in ("r_load", "r_main", "r_aux")}
    lengths = {key: sizing.rppd_length(spa[key], width) for key, width in widths.items()}

    def rppd(name, plus, minus, key):
        return f"{name} {plus} {minus} 0 rppd w={widths[key]:g}u l={lengths[key]:g}u b=0"

    lines = [f"* switched preamplifier, plain, at corner {corner.name}",
             *corner.library_lines(models),
             f".temp {corner.temp_c:g}",
             f"vcc vcc 0 {corner.vcc}",
             f"vckh ckh 0 {levels['quad_high']:.4f}",
             f"vckl ckl 0 {levels['quad_low']:.4f}"]
    half = amplitude_v / 2
    if analysis == "ac":
        lines += [f"vinp inp 0 dc {levels['input']:.4f} ac 0.5", f"vinn inn 0 dc {levels['input']:.4f} ac 0.5 180"]
    else:
        lines += [f"vinp inp 0 dc {levels['input']:.4f} sin({levels['input']:.4f} {half:g} {frequency_ghz:g}g)",
                  f"vinn inn 0 dc {levels['input']:.4f} sin({levels['input']:.4f} {-half:g} {frequency_ghz:g}g)"]
    lines += [rppd("xrlp", "vcc", "lp", "r_load"), rppd("xrln", "vcc", "ln", "r_load")]
    if extra_ff:
        lines += [f"cxp lp 0 {extra_ff:g}f", f"cxn ln 0 {extra_ff:g}f"]

    # fixed half through cascodes, switched half through the quad, held in track
    lines += [f"xcfp lp ckh cfp 0 npn13G2 Nx={spa['cascode_nx']}", f"xcfn ln ckh cfn 0 npn13G2 Nx={spa['cascode_nx']}",
              f"xqsp lp ckh csp 0 npn13G2 Nx={spa['quad_nx']}", f"xqsn ln ckh csn 0 npn13G2 Nx={spa['quad_nx']}",
              f"xqxp ln ckl csp 0 npn13G2 Nx={spa['quad_nx']}", f"xqxn lp ckl csn 0 npn13G2 Nx={spa['quad_nx']}"]
    for name in ("f", "s"):
        p, n = f"c{name}p", f"c{name}n"
        lines += [f"xm{name}p {p} inp em{name}p 0 npn13G2 Nx={spa['main_nx']}",
                  f"xm{name}n {n} inn em{name}n 0 npn13G2 Nx={spa['main_nx']}",
                  rppd(f"xrm{name}p", f"em{name}p", f"tm{name}", "r_main"),
                  rppd(f"xrm{name}n", f"em{name}n", f"tm{name}", "r_main"),
                  f"im{name} tm{name} 0 dc {currents['spa_main']:.6g}m",
                  # auxiliary pair, cross-connected
                  f"xa{name}p {n} inp ea{name}p 0 npn13G2 Nx={spa['aux_nx']}",
                  f"xa{name}n {p} inn ea{name}n 0 npn13G2 Nx={spa['aux_nx']}",
                  rppd(f"xra{name}p", f"ea{name}p", f"ta{name}", "r_aux"),
                  rppd(f"xra{name}n", f"ea{name}n", f"ta{name}", "r_aux"),
                  f"ia{name} ta{name} 0 dc {currents['spa_aux']:.6g}m"]
    lines += [".control", "op", "let load_p = v(lp)", "let load_n = v(ln)", "print load_p load_n"]
    if analysis == "ac":
        lines += ["ac dec 50 1e8 2e11",
                  "let gain = mag(v(lp) - v(ln))",
                  "let gain_low = gain[0]",
                  "let edge = gain_low / sqrt(2)",
                  "print gain_low",
                  "meas ac bw when gain=$&edge fall=1"]
    else:
        period = 1 / (frequency_ghz * 1e9)
        step = period / SAMPLES_PER_PERIOD
        lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                  f"tran {step:.6g} {(SETTLE_PERIODS + RECORD_PERIODS) * period:.6g} {SETTLE_PERIODS * period:.6g} {step / 8:.6g}",
                  "linearize v(lp) v(ln)",
                  "let out = v(lp) - v(ln)",
                  "wrdata out.txt out"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
