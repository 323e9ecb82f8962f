.include benches/common/column_analog.spice
.include benches/common/control.spice

.save v(req0) v(xcol.xblocks.steer) v(xcol.x) v(xcol.r) v(xcol.xblocks.orient) v(done)
