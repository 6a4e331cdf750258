"""Whole chain dividing 24.125 GHz: worst output period in input periods, power and Miller swing."""

import os

from . import chain, edges

FIN = 24.125e9
STOP = 7e-9
JUDGED = (3e-9, 6.9e-9)


def main():
    setup = chain.environment()
    pin_dbm = float(os.environ.get("SIGNOFF_PIN_DBM", "2"))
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
    log = chain.simulate(setup, "div16", chain.normal_circuit(setup, FIN, pin_dbm), analysis)
    found = chain.measures(log, ["power_mw", "swing_mv", "hot_rise_k"])

    try:
        division = edges.measure_file(setup["folder"] / "div16.txt", (1, 2), (3,), *JUDGED, 16)
        print("\n".join(division.lines()))
    except edges.NoDivision as problem:
        print(f"no division: {problem}")
        print("ratio = nan")
    print(f"power_mw = {found['power_mw']:.3f}")
    print(f"swing_mv = {found['swing_mv']:.2f}")
    print(f"hot_rise_k = {found['hot_rise_k']:.2f}")


if __name__ == "__main__":
    chain.command(main, "div16")
