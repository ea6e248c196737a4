* mirror_dc.sp   waffle mirror ratio over mismatch
.param vdd=1.8
.param mc_mm_switch=1
.include $ROOT/benches/mirror_fixture.inc
.end
