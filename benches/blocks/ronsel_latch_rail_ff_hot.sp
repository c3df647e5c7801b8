* ronsel_latch driver rail against data history at ff_hot
.include build/models/ff_hot.spice
.include benches/blocks/ronsel_latch_rail_body.sp
