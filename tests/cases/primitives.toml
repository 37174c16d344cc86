# Default primitive cases

[[guard_ring]]
name = "guard_ring_p"          # cell name
tap = "ptap"                   # ptap or ntap
inner_width = 8.0              # um, inside the ring
inner_height = 4.0             # um, inside the ring

[[dummy_row]]
name = "dummy_row_n"           # cell name
device = "nmos"                # nmos or pmos
w = 2.0                        # um, finger width
l = 1.0                        # um, gate length
fingers = 4                    # count

[[mirror]]
name = "mirror_n4"             # cell name
device = "nmos"                # nmos or pmos
w = 2.0                        # um, finger width
l = 1.0                        # um, gate length
fingers = 2                    # count, of one unit device
multiplier = 1                 # count, unit devices on the input side
ratio = [4]                    # count, output k has ratio[k] x multiplier unit devices
dummies = 1                    # count, dummy fingers at each row end
guard_ring = "ptap"            # ptap, ntap or none
iin_ua = 10.0                  # uA, the testbench's input current

[[mirror]]
name = "mirror_p8"             # cell name
device = "pmos"                # nmos or pmos
w = 2.0                        # um, finger width
l = 1.0                        # um, gate length
fingers = 2                    # count, of one unit device
multiplier = 1                 # count, unit devices on the input side
ratio = [8]                    # count, output k has ratio[k] x multiplier unit devices
dummies = 1                    # count, dummy fingers at each row end
guard_ring = "ntap"            # ptap, ntap or none
iin_ua = 5.0                   # uA, the testbench's input current

[[pair]]
name = "pair_p"                # cell name
device = "pmos"                # nmos or pmos
w = 4.0                        # um, finger width
l = 2.0                        # um, gate length
fingers = 2                    # count, of one unit device
multiplier = 1                 # count, ABBA groups in each row
dummies = 1                    # count, dummy fingers at each row end
guard_ring = "ntap"            # ptap, ntap or none
id_ua = 4.0                    # uA, the testbench's drain current of each side
vcm_v = 0.6                    # V, the testbench's input common-mode voltage

[[pair]]
name = "pair_n"                # cell name
device = "nmos"                # nmos or pmos
w = 4.0                        # um, finger width
l = 2.0                        # um, gate length
fingers = 2                    # count, of one unit device
multiplier = 1                 # count, ABBA groups in each row
dummies = 1                    # count, dummy fingers at each row end
guard_ring = "ptap"            # ptap, ntap or none
id_ua = 4.0                    # uA, the testbench's drain current of each side
vcm_v = 1.2                    # V, the testbench's input common-mode voltage

[[pass_array]]
name = "pass_ldo"              # cell name
w = 10.6                       # um, finger width
l = 0.45                       # um, gate length
fingers = 10                   # count, of one segment
columns = 4                    # count, segments along x
rows = 2                       # count, segments along y
guard_ring = "ntap"            # ntap or none

[[ladder]]
name = "ladder_rppd"           # cell name
device = "rppd"                # rppd or rhigh
w = 1.2                        # um, body width of one unit
l = 17.2                       # um, body length of one unit
units = 40                     # count, units in series between T0 and T40
dummies = 1                    # count, dummy units at each end of the row
guard_ring = "ptap"            # ptap or none
vtop_v = 1.2                   # V, the testbench's voltage across the ladder

[[cap_array]]
name = "cap_100p"              # cell name
w = 32.2                       # um, width of one unit's MIM
l = 32.2                       # um, length of one unit's MIM
columns = 8                    # count, units in each row
rows = 8                       # count, rows of units
dummy_ring = false             # true for a ring of dummy units around the grid

[[cap_array]]
name = "cap_ring3"             # cell name
w = 20.0                       # um, width of one unit's MIM
l = 20.0                       # um, length of one unit's MIM
columns = 3                    # count, units in each row
rows = 3                       # count, rows of units
dummy_ring = true              # true for a ring of dummy units around the grid
