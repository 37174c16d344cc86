# The regulator's capacitor arrays

[[cap_array]]
name = "cap_ldo_out"           # cell name, C_out from VOUT to GND
w = 28.2                       # um, width of one unit's MIM
l = 28.2                       # um, length of one unit's MIM
columns = 7                    # count, units in each row
rows = 5                       # count, rows of units
dummy_ring = false             # true for a ring of dummy units around the grid

[[cap_array]]
name = "cap_ldo_pole"          # cell name, C1 from the first stage's output V1 to GND
w = 31.6                       # um, width of one unit's MIM
l = 31.6                       # um, length of one unit's MIM
columns = 3                    # count, units in each row
rows = 3                       # count, rows of units
dummy_ring = false             # true for a ring of dummy units around the grid

[[cap_array]]
name = "cap_ldo_cm"            # cell name, Cm from the pass gate G to VSENSE
w = 25.8                       # um, width of one unit's MIM
l = 25.8                       # um, length of one unit's MIM
columns = 2                    # count, units in each row
rows = 1                       # count, rows of units
dummy_ring = false             # true for a ring of dummy units around the grid

[[cap_array]]
name = "cap_ldo_cs"            # cell name, Cs from the fold node Q to VSENSE
w = 31.6                       # um, width of one unit's MIM
l = 31.6                       # um, length of one unit's MIM
columns = 2                    # count, units in each row
rows = 2                       # count, rows of units
dummy_ring = false             # true for a ring of dummy units around the grid

[[cap_array]]
name = "cap_ldo_hold"          # cell name, holds the power-up hold's gate HOLD low while VIN ramps
w = 25.8                       # um, width of one unit's MIM
l = 25.8                       # um, length of one unit's MIM
columns = 1                    # count, units in each row
rows = 1                       # count, rows of units
dummy_ring = false             # true for a ring of dummy units around the grid
