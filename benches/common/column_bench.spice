* C_REF / C of the cells: the feedback range is VREF1 - VREF2 times this
.param reference_ratio=1.15
.include benches/common/column_analog.spice
.include benches/common/control.spice

.save v(req0) v(xcol.xblocks.steer) v(xcol.x) v(xcol.r) v(xcol.xblocks.orient) v(done)
