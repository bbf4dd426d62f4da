# Loopback switch flavour

An RVT transmission gate is too weak at mid-rail at ss. At 0.665 V and 105 °C, with the signal at mid-rail, one fin measured 42.0 kΩ (NMOS) and 46.1 kΩ (PMOS) in RVT, 19.3 kΩ and 28.6 kΩ in LVT, and 12.9 kΩ and 20.6 kΩ in SLVT. For 40 Ω an RVT gate would need about 550 fins in each device, LVT about 290 and SLVT about 200. The switch uses SLVT with 256 fins in each device, which gives 30.9 Ω at ss. The off-state leakage of SLVT is 90 kΩ at ss with the full swing across the switch, which is negligible against the 50 Ω driver.
