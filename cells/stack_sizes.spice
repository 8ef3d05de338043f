* Sizes of the shunt stack: the one place they are written.
* cells/stack.py reads this file to type out cells/shunt_core.spice, layout/shunt_core.py and
* layout/status_sense.py draw from it, and every bench that loads or copies a stack device
* includes it (.include $ROOT/cells/stack_sizes.spice) and uses the stack_* parameters below.

* finger
* 25 um fingers with a tap row at both ends of each row keep every point of the stack within
* 15 um of a tap (LU.2); the stripe between two gates is the kit's smallest contacted one.
.param stack_finger = 25
.param stack_sd = 0.29

* top device: 360 fingers of 25 / 0.5 um in one row
.param stack_top_l = 0.5
.param stack_top_fingers = 360
.param stack_top_rows = 1

* bottom device: it sets the idle current, so it is long
.param stack_bottom_l = 0.8
.param stack_bottom_fingers = 240
.param stack_bottom_rows = 1

* status replica: a slice of the stack, the same finger and lengths
.param stack_replica_top_fingers = 3
.param stack_replica_bottom_fingers = 2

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
