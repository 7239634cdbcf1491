"""Plain deck of one degenerated npn13G2 pair: ideal tail, rppd emitter resistors, collectors on 0 V sources."""

from pantas import sizing


def deck(corner, models, tail_ma, resistor_ohm, width_um, nx, span_v, step_v, base_v=2.2, collector_v=3.0):
    length = sizing.rppd_length(resistor_ohm, width_um)
    return "\n".join([
        "* one degenerated pair",
        *corner.library_lines(models),
        f".temp {corner.temp_c:g}",
        f"vc c 0 {collector_v}",
        "vd d 0 0",
        f"bp bp 0 v={base_v} + v(d)/2",
        f"bn bn 0 v={base_v} - v(d)/2",
        "vip c cp 0",
        "vin c cn 0",
        f"xqp cp bp ep 0 npn13G2 Nx={nx}",
        f"xqn cn bn en 0 npn13G2 Nx={nx}",
        f"xrp ep t 0 rppd w={width_um}u l={length}u b=0",
        f"xrn en t 0 rppd w={width_um}u l={length}u b=0",
        f"it t 0 {tail_ma}m",
        ".control",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"dc vd {-span_v} {span_v} {step_v}",
        "let out = i(vip) - i(vin)",
        "wrdata pair.txt out",
        ".endc", ".end", ""])
