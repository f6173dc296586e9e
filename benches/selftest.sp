selftest: self-test code against the AC pole
* ==========================================================================
* selftest.sp
* Self-test code against the AC pole, REF through 50 kohm
* ==========================================================================

.param ref_resistance = 50k

.include "$ROOT/benches/selftest_body.spice"

.end
