* Sizes of the shunt stack: the one place they are written.
* cells/stack.py reads this file to type out cells/shunt_core.spice, layout/shunt_core.py and
* layout/status_sense.py draw from it, and every bench that loads or copies a stack device
* includes it (.include $ROOT/cells/stack_sizes.spice) and uses the stack_* parameters below.

* finger
* 25 um fingers with a tap row at both ends of each row keep every point of the stack within
* 15 um of a tap (LU.2); the stripe between two gates is the kit's smallest contacted one.
.param stack_finger = 25
.param stack_sd = 0.29

* top device: 720 fingers of 25 / 0.5 um in two rows facing across the bias rail
* It sees about 45% of the rail on its gate in a strike, so it is wide: 720 fingers put the
* unpowered peak at 5.70 V at ss, 85 C on the whole clamp's schematic, where 360 gave 6.1 V
* over this bottom device (bottom sweep, design notes). Its width costs no idle current.
.param stack_top_l = 0.5
.param stack_top_fingers = 720
.param stack_top_rows = 2

* bottom device: it sets the idle current, so it is long
* 400 fingers of 25 / 2.25 um in four rows: the least area in the bottom sweep that idles at
* under half the kit's RC clamp at tt and ff_hot and keeps the unpowered peak under 6.0 V.
* At 2.0 um it idles 35% more; at 2.5 um it idles 15% less but its driver and core grow.
.param stack_bottom_l = 2.25
.param stack_bottom_fingers = 400
.param stack_bottom_rows = 4

* status replica: a slice of the stack, the same finger and lengths, an eightieth of each device
.param stack_replica_top_fingers = 9
.param stack_replica_bottom_fingers = 5

* derived, for a bench that writes a stack device as one nf instance: junctions as drawn,
* each 0.29 um stripe 25 um long, perimeters with the gate edge as Magic reports them
.param stack_stripe_a = {stack_finger * stack_sd}
.param stack_stripe_p = {2 * stack_finger + 2 * stack_sd}
.param stack_top_w = {stack_top_fingers * stack_finger}
.param stack_top_ad = {stack_top_fingers / 2 * stack_stripe_a}
.param stack_top_as = {(stack_top_fingers / 2 + stack_top_rows) * stack_stripe_a}
.param stack_top_pd = {stack_top_fingers / 2 * stack_stripe_p}
.param stack_top_ps = {(stack_top_fingers / 2 + stack_top_rows) * stack_stripe_p}
.param stack_bottom_w = {stack_bottom_fingers * stack_finger}
.param stack_bottom_ad = {stack_bottom_fingers / 2 * stack_stripe_a}
.param stack_bottom_as = {(stack_bottom_fingers / 2 + stack_bottom_rows) * stack_stripe_a}
.param stack_bottom_pd = {stack_bottom_fingers / 2 * stack_stripe_p}
.param stack_bottom_ps = {(stack_bottom_fingers / 2 + stack_bottom_rows) * stack_stripe_p}
