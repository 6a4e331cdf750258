"""Quadrature mode of the whole chain: I and Q at 24.125 GHz, iq_en switched under a running input, added power."""

import argparse

from . import chain, edges, quadrature

FIN = 24.125e9
PIN_DBM = 2.0
# The duty corrector starts from the nominal solution, and by 6 ns every seed's clock mean is
# within 0.7 mV of its last value, so the quadrature is judged over the run's last 3.9 ns
STOP = 10e-9
JUDGED = (6e-9, 9.9e-9)

# the power runs need no settled quadrature
POWER_STOP = 7e-9

# iq_en rises at 2 ns and falls at 4.5 ns, with 100 ps edges; div_out is judged from 1.5 to
# 6.9 ns, across both switchings
TOGGLE_STOP = 7e-9
TOGGLE_JUDGED = (1.5e-9, 6.9e-9)


def measure(setup, name="iq"):
    """The chain with iq_en high: its quadrature, div_out's division (None when it stalls) with its lines, and the power."""
    circuit = chain.normal_circuit(setup, FIN, PIN_DBM, iq_en=setup["vddl"])
    analysis = f"""save v(rf_p) v(rf_n) v(div_out) v(i_p) v(i_n) v(q_p) v(q_n) v(xchip.clk1_p) v(xchip.clk1_n) v(vcc) v(vddl) i(vcc) i(vddl)
tran 0.5p {STOP} 0 1p
meas tran icc avg i(vcc) from={JUDGED[0]} to={STOP}
meas tran iddl avg i(vddl) from={JUDGED[0]} to={STOP}
let power_mw = -(icc * v(vcc)[0] + iddl * v(vddl)[0]) * 1000
print power_mw
wrdata {name}.txt v(i_p) v(i_n) v(q_p) v(q_n) v(xchip.clk1_p) v(xchip.clk1_n)
wrdata {name}_div.txt v(rf_p) v(rf_n) v(div_out)"""
    log = chain.simulate(setup, name, circuit, analysis)
    found = chain.measures(log, ["power_mw", "hot_rise_k"])

    folder = setup["folder"]
    measured = quadrature.measure_file(folder / f"{name}.txt", (1, 2), (3, 4), *JUDGED, clock_columns=(5, 6))
    division, lines = edges.judged(folder / f"{name}_div.txt", (1, 2), (3,), *JUDGED, 16)
    return measured, division, lines, found


def quadrature_run(setup):
    """I and Q with iq_en high: phase, swing, balance, the first stage's clock duty, and division."""
    measured, _, lines, found = measure(setup)
    print("\n".join(measured.lines()))
    # the quadrature has its own f_out_ghz and duty, so only the division's ratio is printed
    print("\n".join(line for line in lines if line.startswith(("no division", "ratio = "))))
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
    _, lines = edges.judged(setup["folder"] / "iq_toggle.txt", (1, 2), (3,), *TOGGLE_JUDGED, 16)
    print("\n".join(lines))


def power_run(setup):
    """Supply power with iq_en high and low, and the buffers' current from both supplies with iq_en low."""
    powers = {}
    for name, level in (("iq_on", setup["vddl"]), ("iq_off", 0)):
        circuit = chain.normal_circuit(setup, FIN, PIN_DBM, iq_en=level)
        analysis = f"""save v(vcc) v(vddl) i(vcc) i(vddl)
tran 0.5p {POWER_STOP} 0 1p
meas tran icc avg i(vcc) from=3n to={POWER_STOP}
meas tran iddl avg i(vddl) from=3n to={POWER_STOP}
let power_mw = -(icc * v(vcc)[0] + iddl * v(vddl)[0]) * 1000
print power_mw"""
        log = chain.simulate(setup, name, circuit, analysis)
        powers[name] = chain.measures(log, ["power_mw"])["power_mw"]

    # the buffers and the duty corrector on their own supplies, fed by a first stage at rest,
    # iq_en low
    # A kit resistor string holds the stage's clock inputs apart, so its master tracks and its
    # slave holds, and the buffers see the latches' own levels. The corrector senses that clock
    # and its trim pair hangs on two loads like the mux's, on the corrector's supply, so that any
    # current it draws through them is counted.
    vdd = setup["vdd"]
    circuit = f"""vcc vcc 0 {vdd}
vddl vddl 0 {setup['vddl']}
vcc_iq vcc_iq 0 {vdd}
vddl_iq vddl_iq 0 {setup['vddl']}
viq_en iq_en 0 0
xbias vcc vddl 0 vbn vqb vlb vcm_in vcm_t vbm 0 bias selfheat=0
xrc1 vcc clk1_p 0 rppd w=1u l=6.1u
xrc2 clk1_p clk1_n 0 rppd w=1u l=1.86u
xrc3 clk1_n 0 0 rppd w=1u l=14.6u
xdiv1 vcc 0 clk1_p clk1_n clk2_p clk2_n vbn master_p master_n slave_p slave_n div2 tail=23 follower=8 selfheat=0
xiq vcc_iq vddl_iq 0 iq_en master_p master_n slave_p slave_n i_p i_n q_p q_n vbn iqbuf selfheat=0
xdcc vcc_iq vddl_iq 0 iq_en clk1_p clk1_n trim_p trim_n vbn dcc selfheat=0
xrtp vcc_iq trim_p 0 rppd w=2.6u l=1.85u
xrtn vcc_iq trim_n 0 rppd w=2.6u l=1.85u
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
