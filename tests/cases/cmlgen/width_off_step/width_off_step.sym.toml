cell = "width_off_step"
width_um = 1.5
ports = ["VDD", "VSS", "VBN", "VTEST", "VDET"]
