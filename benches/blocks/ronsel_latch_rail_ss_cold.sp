* ronsel_latch driver rail against data history at ss_cold
.include build/models/ss_cold.spice
.include benches/blocks/ronsel_latch_rail_body.sp
