[peaking]
case = "B"
l_p = "0 nH"
k = 0.0

# stage 1
[[stage]]
pair_w = "80u"
pair_l = "0.13u"
pair_fingers = 20
tail_w = "320u"
tail_l = "0.2u"
tail_fingers = 40
load_w = "4u"
load_l = "3.465u"
rated_current = "3m"
l_s = "1.664 nH"

[stage.spiral]
w = "2 um"
s = "2.1 um"
d = "56 um"
nr_r = 4

# stage 2
[[stage]]
pair_w = "80u"
pair_l = "0.13u"
pair_fingers = 20
tail_w = "320u"
tail_l = "0.2u"
tail_fingers = 40
load_w = "4u"
load_l = "3.465u"
rated_current = "3m"
l_s = "1.664 nH"

[stage.spiral]
w = "2 um"
s = "2.1 um"
d = "56 um"
nr_r = 4

# stage 3
[[stage]]
pair_w = "80u"
pair_l = "0.13u"
pair_fingers = 20
tail_w = "320u"
tail_l = "0.2u"
tail_fingers = 40
load_w = "4u"
load_l = "3.465u"
rated_current = "3m"
l_s = "1.664 nH"

[stage.spiral]
w = "2 um"
s = "2.1 um"
d = "56 um"
nr_r = 4
