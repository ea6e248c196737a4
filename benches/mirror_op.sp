* mirror_op.sp   waffle mirror ratio, nominal devices
.param vdd=1.8
.include $ROOT/benches/mirror_fixture.inc
.end
