cell = "another_name"
width_um = 1.44
ports = ["VDD", "VSS", "VBN", "VTEST", "VDET"]
