"""Whole chain dividing 24.125 GHz: worst output period in input periods, power and Miller swing.

The margin rows move the input (fin_ghz), weaken the Miller tail (tail_scale, a share of its
fingers) or load each Miller output with more capacitance (c_out_ff).
"""

import os

from . import chain, edges

FIN = 24.125e9
STOP = 7e-9
JUDGED = (3e-9, 6.9e-9)


def main():
    setup = chain.environment()
    pin_dbm = float(os.environ.get("SIGNOFF_PIN_DBM", "2"))
    fin = float(os.environ.get("SIGNOFF_FIN_GHZ", FIN / 1e9)) * 1e9
    tail_scale = float(os.environ.get("SIGNOFF_TAIL_SCALE", "1"))
    c_out = float(os.environ.get("SIGNOFF_C_OUT_FF", "0"))
    if tail_scale != 1:
        chain.weakened_tail(setup, tail_scale)
    circuit = chain.normal_circuit(setup, fin, pin_dbm)
    if c_out:
        circuit += f"\ncmargin_p xchip.mil_p 0 {c_out:g}f\ncmargin_n xchip.mil_n 0 {c_out:g}f"
    miller = "v(xchip.mil_p)"
    analysis = f"""save v(rf_p) v(rf_n) v(div_out) {miller} v(vcc) v(vddl) i(vcc) i(vddl)
tran 0.5p {STOP} 0 1p
meas tran icc avg i(vcc) from=3n to={STOP}
meas tran iddl avg i(vddl) from=3n to={STOP}
meas tran swing pp {miller} from=3n to={STOP}
let power_mw = -(icc * v(vcc)[0] + iddl * v(vddl)[0]) * 1000
let swing_mv = swing * 1000
print power_mw swing_mv
wrdata div16.txt v(rf_p) v(rf_n) v(div_out)"""
    log = chain.simulate(setup, "div16", circuit, analysis)
    found = chain.measures(log, ["power_mw", "swing_mv", "hot_rise_k"])

    _, lines = edges.judged(setup["folder"] / "div16.txt", (1, 2), (3,), *JUDGED, 16)
    print("\n".join(lines))
    print(f"power_mw = {found['power_mw']:.3f}")
    print(f"swing_mv = {found['swing_mv']:.2f}")
    print(f"hot_rise_k = {found['hot_rise_k']:.2f}")


if __name__ == "__main__":
    chain.command(main, "div16")
