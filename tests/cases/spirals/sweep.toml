# coils drawn for the LVS sweep, in um: the corners of 1 to 6 turns, w 2 to 4 um and d 20 to 150 um, and the spec's coil
# a multi-turn coil needs d of at least 24.82 um at w 2 um and 41.12 um at w 4 um for its crossings, so those corners
# are drawn at the least d that fits

[[coil]]
name = "n1_w2_s2_d20"
w = 2.0
s = 2.0
d = 20.0
turns = 1

[[coil]]
name = "n1_w4_s2_d20"
w = 4.0
s = 2.0
d = 20.0
turns = 1

[[coil]]
name = "n1_w2_s2_d150"
w = 2.0
s = 2.0
d = 150.0
turns = 1

[[coil]]
name = "n1_w4_s4_d150"
w = 4.0
s = 4.0
d = 150.0
turns = 1

[[coil]]
name = "n2_w2_s2_d25"
w = 2.0
s = 2.0
d = 25.0
turns = 2

[[coil]]
name = "n2_w4_s2_d42"
w = 4.0
s = 2.0
d = 42.0
turns = 2

[[coil]]
name = "n6_w2_s2_d25"
w = 2.0
s = 2.0
d = 25.0
turns = 6

[[coil]]
name = "n6_w4_s2_d42"
w = 4.0
s = 2.0
d = 42.0
turns = 6

[[coil]]
name = "n6_w2_s2_d150"
w = 2.0
s = 2.0
d = 150.0
turns = 6

[[coil]]
name = "n6_w4_s4_d150"
w = 4.0
s = 4.0
d = 150.0
turns = 6

[[coil]]
name = "n3_w3_s3_d80"
w = 3.0
s = 3.0
d = 80.0
turns = 3

[[coil]]
name = "n5_w2p5_s3_d100"
w = 2.5
s = 3.0
d = 100.0
turns = 5

[[coil]]
name = "n3_w3p335_s2p005_d47p32"
w = 3.335
s = 2.005
d = 47.32
turns = 3

[[coil]]
name = "n4_w2_s2p1_d56"
w = 2.0
s = 2.1
d = 56.0
turns = 4
