import os

import pya

# One entry per distinct device: (cell name, SG13_dev PCell, parameters)
DEVICES = [
    ("nmos_w4_l013_ng2", "nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    ("nmos_w1_l013_ng1", "nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    ("cmim_44p7", "cmim", {"w": "44.7u", "l": "44.7u"}),
    ("cmim_36p5", "cmim", {"w": "36.5u", "l": "36.5u"}),
    ("cmim_27p6", "cmim", {"w": "27.6u", "l": "27.6u"}),
    ("cmim_4p4", "cmim", {"w": "4.4u", "l": "4.4u"}),
    ("rppd_w2_l0p9", "rppd", {"w": "2u", "l": "0.9u", "b": "0"}),
    ("ptap_85x1", "ptap1", {"w": "85u", "l": "1u"}),
    ("via_m1_tm1", "via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1"}),
    ("via_m1_tm1_8x4", "via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1",
                                     "vn_columns": 8, "vn_rows": 4, "vt1_columns": 4, "vt1_rows": 1}),
    ("via_m1_m3_1x4", "via_stack", {"b_layer": "Metal1", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 4}),
    ("via_m2_tm1_5x5", "via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1",
                                     "vn_columns": 5, "vn_rows": 5, "vt1_columns": 2, "vt1_rows": 2}),
    ("via_m2_m5_5x5", "via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 5, "vn_rows": 5}),
    # replica and power-down
    ("nmos_w2_l013_ng1", "nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    ("nmos_w8_l013_ng4", "nmos", {"w": "8u", "l": "0.13u", "ng": "4"}),
    ("nmos_w8_l013_ng2", "nmos", {"w": "8u", "l": "0.13u", "ng": "2"}),
    ("nmos_w0p5_l0p5_ng1", "nmos", {"w": "0.5u", "l": "0.5u", "ng": "1"}),
    ("pmos_w1_l013_ng1", "pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    ("pmos_w2_l013_ng1", "pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    ("pmos_w4_l013_ng2", "pmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    ("pmos_w8_l013_ng2", "pmos", {"w": "8u", "l": "0.13u", "ng": "2"}),
    ("pmos_w16_l013_ng4", "pmos", {"w": "16u", "l": "0.13u", "ng": "4"}),
    ("pmos_w1p5_l0p5_ng1", "pmos", {"w": "1.5u", "l": "0.5u", "ng": "1"}),
    ("cmim_18p2", "cmim", {"w": "18.2u", "l": "18.2u"}),
    ("cmim_18p3", "cmim", {"w": "18.3u", "l": "18.3u"}),
    ("cmim_11p55", "cmim", {"w": "11.55u", "l": "11.55u"}),
    ("rppd_w0p5_l78p6", "rppd", {"w": "0.5u", "l": "78.6u", "b": "0"}),
    ("rppd_w0p5_l247", "rppd", {"w": "0.5u", "l": "247u", "b": "0"}),
    ("rppd_w0p5_l48", "rppd", {"w": "0.5u", "l": "48u", "b": "0"}),
    ("ptap_10x1", "ptap1", {"w": "10u", "l": "1u"}),
    ("ntap_10x1", "ntap1", {"w": "10u", "l": "1u"}),
    ("via_m4_tm1", "via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1"}),
    # ledrx_bias
    ("nmos_w15_l05_ng5", "nmos", {"w": "15u", "l": "0.5u", "ng": "5"}),
    ("nmos_w36_l05_ng12", "nmos", {"w": "36u", "l": "0.5u", "ng": "12"}),
    ("nmos_w0p58_l013_ng1", "nmos", {"w": "0.58u", "l": "0.13u", "ng": "1"}),
    ("nmos_w3_l05_ng1", "nmos", {"w": "3u", "l": "0.5u", "ng": "1"}),
    ("nmos_w2_l05_ng1", "nmos", {"w": "2u", "l": "0.5u", "ng": "1"}),
    ("nmos_w12_l013_ng4", "nmos", {"w": "12u", "l": "0.13u", "ng": "4"}),
    ("nmos_w60_l013_ng20", "nmos", {"w": "60u", "l": "0.13u", "ng": "20"}),
    ("nmos_w20_l013_ng4", "nmos", {"w": "20u", "l": "0.13u", "ng": "4"}),
    ("nmos_w0p5_l013_ng1", "nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    ("pmos_w48_l05_ng12", "pmos", {"w": "48u", "l": "0.5u", "ng": "12"}),
    ("pmos_w0p15_l8_ng1", "pmos", {"w": "0.15u", "l": "8u", "ng": "1"}),
    ("pmos_w120_l03_ng24", "pmos", {"w": "120u", "l": "0.3u", "ng": "24"}),
    ("pmos_w30_l02_ng6", "pmos", {"w": "30u", "l": "0.2u", "ng": "6"}),
    ("pmos_w200_l02_ng20", "pmos", {"w": "200u", "l": "0.2u", "ng": "20"}),
    ("pmos_w6_l013_ng2", "pmos", {"w": "6u", "l": "0.13u", "ng": "2"}),
    ("pmos_w4_l013_ng1", "pmos", {"w": "4u", "l": "0.13u", "ng": "1"}),
    ("rppd_w1_l9p7", "rppd", {"w": "1u", "l": "9.7u", "b": "0"}),
    ("ptap_23x1", "ptap1", {"w": "23.6u", "l": "1u"}),
    ("ntap_23x1", "ntap1", {"w": "23.6u", "l": "1u"}),
]

folder = os.path.join("build", "layout", "devices")
os.makedirs(folder, exist_ok=True)

# PCells are evaluated one at a time, each in a layout of its own.
for name, pcell, parameters in DEVICES:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    device = layout.create_cell(pcell, "SG13_dev", parameters)
    if device is None:
        raise SystemExit(f"SG13_dev has no PCell {pcell}")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(os.path.join(folder, name + ".gds"))
    box = top.dbbox()
    print(f"{name:18} {box.left:8.3f} {box.bottom:8.3f} {box.right:8.3f} {box.top:8.3f}")
