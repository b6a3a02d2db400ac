import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # registers the SG13_dev library

# name: (pcell, parameters)
variants = {
    "cmim_1850": ("cmim", {"w": "1.85u", "l": "1.85u"}),
    "cmim_1910": ("cmim", {"w": "1.91u", "l": "1.91u"}),
    "cmim_1770": ("cmim", {"w": "1.77u", "l": "1.77u"}),
    "cmim_1180": ("cmim", {"w": "1.18u", "l": "1.18u"}),
    "cmim_11000": ("cmim", {"w": "11u", "l": "11u"}),
    "cmim_10000": ("cmim", {"w": "10u", "l": "10u"}),
    "cmim_5800": ("cmim", {"w": "5.8u", "l": "5.8u"}),
    "nmos_150": ("nmos", {"w": "0.15u", "l": "0.13u", "ng": 1}),
    "nmos_500": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}),
    "ptap": ("ptap1", {}),
    "rppd_91600": ("rppd", {"w": "0.5u", "l": "91.6u", "b": 0}),
    "rhigh_21250": ("rhigh", {"w": "0.5u", "l": "21.25u", "b": 0}),
    "rhigh_40000": ("rhigh", {"w": "0.5u", "l": "40u", "b": 0}),
    "rhigh_92600": ("rhigh", {"w": "0.5u", "l": "92.6u", "b": 0}),
    "rhigh_21800": ("rhigh", {"w": "0.5u", "l": "21.8u", "b": 0}),
}

folder = sys.argv[1]
os.makedirs(folder, exist_ok=True)

# one pcell at a time, each flattened into a plain cell of its own name
for name, (pcell, parameters) in variants.items():
    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(pcell, "SG13_dev", parameters)
    cell = layout.create_cell(name)
    cell.copy_tree(device)
    cell.write(os.path.join(folder, name + ".gds"))
