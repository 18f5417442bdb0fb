# limits for the datasheet curve tests, with a supply-rejection figure that names no frequency
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "psrr_dc"
figure = "psrr.dc_db"
min = 36.0
at = {vdd = 1.14}

[[spec]]
name = "psrr_high"
figure = "psrr.fhigh_db"
min = 10.0
at = {vdd = 1.14}
