# limits for the datasheet curve tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 105

[[spec]]
name = "phase_margin"
figure = "stb.pm_deg"
min = 45.0

[[spec]]
name = "psrr_1m"
figure = "psrr.f1m_db"
min = 10.0
at = {vdd = 1.14}
stretch = true

[[spec]]
name = "psrr_dc"
figure = "psrr.dc_db"
min = 36.0
at = {vdd = 1.14}

[[spec]]
name = "psrr_100k"
figure = "psrr.f100k_db"
min = 20.0
at = {vdd = 1.14}
