"""Miller divider after its input is removed: its output peak to peak in a late window, with its output offset.

miller_pp_mv is one output's peak to peak, the row's figure; it also holds the common mode's drift
while a mismatch sample settles from the nominal start. miller_diff_pp_mv is the differential
output's, which an oscillation would show and the common mode does not.
"""

from . import chain

FIN = 24.125e9
PIN_DBM = 2.0


def circuit(setup):
    """Bias, core, mux and first divider, the input on for 2 ns and then removed with a 100 ps edge."""
    vpeak = chain.source_peak(PIN_DBM)
    return f"""vcc vcc 0 {setup['vdd']}
vddl vddl 0 {setup['vddl']}
vten test_en 0 0
venv env 0 pwl(0 1 2n 1 2.1n 0)
bsp src_p 0 v = {vpeak / 2} * v(env) * sin(6.283185307 * {FIN} * time)
bsn src_n 0 v = {-vpeak / 2} * v(env) * sin(6.283185307 * {FIN} * time)
rsp src_p blk_p 50
rsn src_n blk_n 50
cbp blk_p rf_p 100p
cbn blk_n rf_n 100p
{chain.core_block(setup, clock_wires=False)}"""


def main():
    setup = chain.environment()
    analysis = """save v(mil_p) v(mil_n)
tran 1p 10n 0 2p
meas tran locked pp v(mil_p) from=1n to=2n
meas tran quiet pp v(mil_p) from=8n to=10n
let mil_diff = v(mil_p) - v(mil_n)
meas tran quiet_diff pp mil_diff from=8n to=10n
meas tran voutp avg v(mil_p) from=8n to=10n
meas tran voutn avg v(mil_n) from=8n to=10n
let miller_pp_mv = quiet * 1000
let miller_diff_pp_mv = quiet_diff * 1000
let locked_pp_mv = locked * 1000
let output_offset_mv = (voutp - voutn) * 1000
print miller_pp_mv miller_diff_pp_mv locked_pp_mv output_offset_mv"""
    log = chain.simulate(setup, "quiet", circuit(setup), analysis)
    found = chain.measures(log, ["miller_pp_mv", "miller_diff_pp_mv", "locked_pp_mv", "output_offset_mv", "hot_rise_k"])
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    chain.command(main, "quiet")
