selftest_ref_10k: self-test code with REF through 10 kohm
* ==========================================================================
* selftest_ref_10k.sp
* Self-test code against the AC pole, REF through 10 kohm
* ==========================================================================

.param ref_resistance = 10k

.include "$ROOT/benches/selftest_body.spice"

.end
