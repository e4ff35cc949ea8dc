# KIT DEVICE GEOMETRY
# Measured on the sky130A MOS generator with topc = botc = 1, which keeps the
# gate centred on the device origin.  Lengths in um.

DEVICES = {"nmos": "sky130_fd_pr__nfet_01v8_lvt", "pmos": "sky130_fd_pr__pfet_01v8_lvt"}

CONTACT_OFFSET = 0.145                          # gate edge to source or drain contact centre
STRIP_HALF = 0.115                              # source and drain metal1 strip
PAD_OFFSET = {"nmos": 0.275, "pmos": 0.32}      # diffusion edge to gate pad centre
PAD_HALF = 0.115
DEVICE_OVERHANG = {"nmos": 0.44, "pmos": 0.5}   # past W/2: poly, or the pfet's nwell
NWELL_SIDE = 0.18                               # pfet nwell past the diffusion


def pad_width(l):
    """Metal1 width of the generator's gate pad; under 0.29 um it misses the
    metal1 minimum area, so callers must widen or join the pads."""
    return l - 0.04
