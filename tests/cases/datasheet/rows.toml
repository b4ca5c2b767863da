[[spec]]
name = "iq"
about = "Quiescent current"
figure = "iq.iq_ma"
unit = "mA"

[[spec]]
name = "stress"
about = "Largest |Vgs| of any device"
figure = "headroom.stress_max_v"
unit = "V"
