"""A stand-in for the IP with output currents set by formula, to test the measures of the decks."""

STAND_IN = """* stand-in for wacbiasguard with known currents and node voltages
.subckt startup pgate na avdd avss
Brep rep avss V = {rep}
Bdetc detc avss V = {detc}
Binject avdd na I = {inject}
Bpull pgate avss I = {pull}
.ends startup

.subckt wacbiasguard_open avdd avss ring trim0 trim1 trim2 trim3 trim4
+ out1 out2 out3 out4 out5 out6 out7 out8 amp_out pgate na start_na start_pgate
{outputs}
Bna na avss V = {na}
Br1 r1_bot avss V = {r1_bot}
Bsupply avdd avss I = {supply}
Rgate pgate avss 1meg
Ramp amp_out avss 1meg
Rring ring avss 1k
Rtrim0 trim0 avss 1meg
Rtrim1 trim1 avss 1meg
Rtrim2 trim2 avss 1meg
Rtrim3 trim3 avss 1meg
Rtrim4 trim4 avss 1meg
Xstart start_pgate start_na avdd avss startup
.ends wacbiasguard_open

.subckt wacbiasguard avdd avss ring trim0 trim1 trim2 trim3 trim4
+ out1 out2 out3 out4 out5 out6 out7 out8
Xblocks avdd avss ring trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8
+ pgate pgate na na pgate wacbiasguard_open
.ends wacbiasguard
"""


def stand_in(currents, rep="0.6", detc="0.3", inject="0", pull="0", na="0.7", r1_bot="0.65", supply="40u"):
    """Stand-in text; currents holds eight B-source expressions in amperes."""
    outputs = "\n".join(f"Bout{index} avdd out{index} I = {expression}" for index, expression in enumerate(currents, 1))
    return STAND_IN.format(
        outputs=outputs, rep=rep, detc=detc, inject=inject, pull=pull, na=na, r1_bot=r1_bot, supply=supply
    )
