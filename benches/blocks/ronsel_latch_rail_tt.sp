* ronsel_latch driver rail against data history at tt
.include build/models/tt.spice
.include benches/blocks/ronsel_latch_rail_body.sp
