"""Quadrature mode of the whole chain: I and Q at 24.125 GHz, iq_en switched under a running input, added power."""

import argparse

from . import chain, edges, quadrature

FIN = 24.125e9
PIN_DBM = 2.0
STOP = 7e-9
JUDGED = (3e-9, 6.9e-9)

# iq_en rises at 2 ns and falls at 4.5 ns, with 100 ps edges; div_out is judged from 1.5 to
# 6.9 ns, across both switchings
TOGGLE_STOP = 7e-9
TOGGLE_JUDGED = (1.5e-9, 6.9e-9)


def measure(setup, name="iq"):
    """The chain with iq_en high: its quadrature, div_out's division (None when it stalls) and the power."""
    circuit = chain.normal_circuit(setup, FIN, PIN_DBM, iq_en=setup["vddl"])
    analysis = f"""save v(rf_p) v(rf_n) v(div_out) v(i_p) v(i_n) v(q_p) v(q_n) v(xchip.clk1_p) v(xchip.clk1_n) v(vcc) v(vddl) i(vcc) i(vddl)
tran 0.5p {STOP} 0 1p
meas tran icc avg i(vcc) from=3n to={STOP}
meas tran iddl avg i(vddl) from=3n to={STOP}
let power_mw = -(icc * v(vcc)[0] + iddl * v(vddl)[0]) * 1000
print power_mw
wrdata {name}.txt v(i_p) v(i_n) v(q_p) v(q_n) v(xchip.clk1_p) v(xchip.clk1_n)
wrdata {name}_div.txt v(rf_p) v(rf_n) v(div_out)"""
    log = chain.simulate(setup, name, circuit, analysis)
    found = chain.measures(log, ["power_mw", "hot_rise_k"])

    folder = setup["folder"]
    measured = quadrature.measure_file(folder / f"{name}.txt", (1, 2), (3, 4), *JUDGED, clock_columns=(5, 6))
    try:
        division = edges.measure_file(folder / f"{name}_div.txt", (1, 2), (3,), *JUDGED, 16)
    except edges.NoDivision as problem:
        print(f"no division: {problem}")
        division = None
    return measured, division, found


def quadrature_run(setup):
    """I and Q with iq_en high: phase, swing, balance, the first stage's clock duty, and division."""
    measured, division, found = measure(setup)
    print("\n".join(measured.lines()))
    print(f"ratio = {division.ratio:g}" if division else "ratio = nan")
    print(f"power_mw = {found['power_mw']:.3f}")
    print(f"hot_rise_k = {found['hot_rise_k']:.2f}")


def toggle_run(setup):
    """iq_en raised and dropped under the running input; div_out's edges across both."""
    vddl = setup["vddl"]
    circuit = chain.normal_circuit(setup, FIN, PIN_DBM, iq_en=f"pwl(0 0 2n 0 2.1n {vddl} 4.5n {vddl} 4.6n 0)")
    analysis = f"""save v(rf_p) v(rf_n) v(div_out) v(i_p) v(i_n)
tran 0.5p {TOGGLE_STOP} 0 1p
wrdata iq_toggle.txt v(rf_p) v(rf_n) v(div_out)"""
    chain.simulate(setup, "iq_toggle", circuit, analysis)
    try:
        division = edges.measure_file(setup["folder"] / "iq_toggle.txt", (1, 2), (3,), *TOGGLE_JUDGED, 16)
        print("\n".join(division.lines()))
    except edges.NoDivision as problem:
        print(f"no division: {problem}")
        print("ratio = nan")


def power_run(setup):
    """Supply power with iq_en high and low, and the buffers' current from both supplies with iq_en low."""
    powers = {}
    for name, level in (("iq_on", setup["vddl"]), ("iq_off", 0)):
        circuit = chain.normal_circuit(setup, FIN, PIN_DBM, iq_en=level)
        analysis = f"""save v(vcc) v(vddl) i(vcc) i(vddl)
tran 0.5p {STOP} 0 1p
meas tran icc avg i(vcc) from=3n to={STOP}
meas tran iddl avg i(vddl) from=3n to={STOP}
let power_mw = -(icc * v(vcc)[0] + iddl * v(vddl)[0]) * 1000
print power_mw"""
        log = chain.simulate(setup, name, circuit, analysis)
        powers[name] = chain.measures(log, ["power_mw"])["power_mw"]

    # the buffers alone, with their own supplies, latch inputs at rest and iq_en low
    vdd = setup["vdd"]
    circuit = f"""vcc vcc 0 {vdd}
vddl vddl 0 {setup['vddl']}
vcc_iq vcc_iq 0 {vdd}
vddl_iq vddl_iq 0 {setup['vddl']}
viq_en iq_en 0 0
xbias vcc vddl 0 vbn vqb vlb vcm_in vcm_t vbm 0 bias selfheat=0
vmaster_p master_p 0 {vdd}
vmaster_n master_n 0 {vdd - 0.3}
vslave_p slave_p 0 {vdd}
vslave_n slave_n 0 {vdd - 0.3}
xiq vcc_iq vddl_iq 0 iq_en master_p master_n slave_p slave_n i_p i_n q_p q_n vbn iqbuf selfheat=0
rlo_i i_p i_n 100
rlo_q q_p q_n 100"""
    analysis = """op
let off_ua = -(i(vcc_iq) + i(vddl_iq)) * 1e6
print off_ua"""
    log = chain.simulate(setup, "iq_off_current", circuit, analysis)
    off = chain.measures(log, ["off_ua"])["off_ua"]
    print(f"power_on_mw = {powers['iq_on']:.3f}")
    print(f"power_off_mw = {powers['iq_off']:.3f}")
    print(f"added_power_mw = {powers['iq_on'] - powers['iq_off']:.3f}")
    print(f"off_current_ua = {off:.4g}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lawdiv.iq", description=__doc__)
    parser.add_argument("--toggle", action="store_true", help="iq_en switched under the running input")
    parser.add_argument("--power", action="store_true", help="added power, and the current with iq_en low")
    options = parser.parse_args()
    setup = chain.environment()
    if options.toggle:
        toggle_run(setup)
    elif options.power:
        power_run(setup)
    else:
        quadrature_run(setup)


if __name__ == "__main__":
    chain.command(main, "iq", quadrature.QuadratureError, edges.EdgeError)
