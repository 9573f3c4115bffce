# Cell sizes

# Schmitt core shared by every cell, widths in um, picked by the sizing sweep (doc/core_sizing.rst)
CORE = {
    "Mn1": 1.2, "Mn2": 1.2, "Mn0": 0.54,
    "Mp1": 1.5, "Mp2": 1.5, "Mp0": 0.8,
}

# Inverter stage sized as sg13g2_inv_1
INV_1 = {"n": 0.74, "p": 1.12}

GATE_LENGTH = 0.13

CELLS = ["tc_schinv_1", "tc_schdfrbp_1", "tc_schsdfrbp_1"]

# Logic of each cell, as Liberty writes it; a flip-flop's outputs follow its state IQ
FLOP_OUTPUTS = {"Q": "IQ", "Q_N": "IQN"}
FUNCTIONS = {
    "tc_schinv_1": {"outputs": {"Y": "!A"}},
    "tc_schdfrbp_1": {"outputs": FLOP_OUTPUTS, "clock": "CLK",
                      "ff": {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}},
    "tc_schsdfrbp_1": {"outputs": FLOP_OUTPUTS, "clock": "CLK",
                       "ff": {"next_state": "(SCE&SCD)|(!SCE&D)", "clocked_on": "CLK", "clear": "!RESET_B"}},
}
