* divider check
.include ../../spice/ldo_divider.spice
vs vsns 0 1.4
xdiv vsns fb 0 ldo_divider
.op
.control
run
let ratio = v(fb)/v(vsns)
let idiv = -i(vs)*1e6
print ratio idiv
.endc
