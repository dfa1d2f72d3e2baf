* Ideal 5 fF input capacitance with a unity buffer to the output, for the pin capacitance measurement
.subckt ideal_capacitor A VGND VNB VPB VPWR Y
cin A VGND 5f
ebuffer Y VGND A VGND 1
.ends
