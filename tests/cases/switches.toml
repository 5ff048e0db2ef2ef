# test fixture in the form that sizing/switches.py writes
[budget]
hold_na = 18.0
used_na = 17.636

[charge.p]
model = "sg13_lv_pmos"
w_um = 6.0
l_um = 0.13
fingers = 1
role = "charge switch, VSRC to VBANK"

[discharge.n]
model = "sg13_lv_nmos"
w_um = 6.0
l_um = 0.13
fingers = 3
series = 2
role = "discharge gate, VBANK to VOUT"

[discharge.p]
model = "sg13_lv_pmos"
w_um = 200.0
l_um = 0.13
fingers = 40
role = "discharge gate, VBANK to VOUT"

[sw1.n]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 0.13
fingers = 1
series = 2
role = "CapB1 gate"

[sw1.p]
model = "sg13_lv_pmos"
w_um = 40.0
l_um = 0.13
fingers = 8
role = "CapB1 gate"

[sw2.n]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 0.13
fingers = 1
series = 2
role = "CapB2 gate"

[sw2.p]
model = "sg13_lv_pmos"
w_um = 40.0
l_um = 0.13
fingers = 8
role = "CapB2 gate"

[charge_sense.n]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 0.13
fingers = 1
series = 2
role = "ChSen gate, VBANK to ChSL"

[charge_sense.p]
model = "sg13_lv_pmos"
w_um = 5.0
l_um = 0.13
fingers = 1
role = "ChSen gate, VBANK to ChSL"

[discharge_sense.n]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 0.13
fingers = 1
series = 2
role = "DsChSen gate, VBANK to DsChSL"

[clamp.n]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.13
fingers = 1
series = 2
role = "empty-bank clamp NMOS halves, VBANK to VSS, on while VSRC and VBANK are both low"

[logic.n]
model = "sg13_lv_nmos"
w_um = 0.3
l_um = 0.13
fingers = 1
role = "input inverters and the interlock NAND2"

[logic.p]
model = "sg13_lv_pmos"
w_um = 0.5
l_um = 0.13
fingers = 1
role = "input inverters and the interlock NAND2"

[drive.n]
model = "sg13_lv_nmos"
w_um = 0.5
l_um = 0.13
fingers = 1
role = "NMOS gate drivers and the charge PMOS driver on VSRC"

[drive.p]
model = "sg13_lv_pmos"
w_um = 1.0
l_um = 0.13
fingers = 1
role = "NMOS gate drivers and the charge PMOS driver on VSRC"

[drive_mid.n]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.13
fingers = 1
role = "PMOS gate drivers of SW1 and SW2"

[drive_mid.p]
model = "sg13_lv_pmos"
w_um = 2.0
l_um = 0.13
fingers = 1
role = "PMOS gate drivers of SW1 and SW2"

[drive_large.n]
model = "sg13_lv_nmos"
w_um = 2.0
l_um = 0.13
fingers = 2
role = "PMOS gate driver of the discharge gate"

[drive_large.p]
model = "sg13_lv_pmos"
w_um = 4.0
l_um = 0.13
fingers = 2
role = "PMOS gate driver of the discharge gate"

[clamp_logic.n]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 0.13
fingers = 1
role = "empty-bank clamp NOR of VSRC and VBANK"

[clamp_logic.p]
model = "sg13_lv_pmos"
w_um = 0.3
l_um = 1.0
fingers = 1
role = "empty-bank clamp NOR of VSRC and VBANK"
