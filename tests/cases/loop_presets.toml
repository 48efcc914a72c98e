# Preset codes and start rails of the closed-loop bench (bench/loop.py), by mode and corner.
#
# [carry.C], CI's runs: a preset two or three fine moves before a carry whose landing code lies
# within two codes of the corner's lock code in tests/cases/lock_codes.toml (tt 7, 5; ss 2, 4;
# ff 3, 9 on the tables of 2026-12-24), counting the carry as a move. carry_presets() in
# bench/loop.py lists every such preset for a lock code, two moves before three, and
# tests/test_loop.py checks the ones below against lock_codes.toml, so a new lock code fails
# that test until these are chosen again from its list. The fine counter covers codes 3 to 15
# and carries by ten codes at either end, so a carry down lands at fine 12 and a carry up at
# fine 6, and a place within the overlap has two codes. From below the loop reads late first at
# the pair's late place, from above early at its early place.
#
# The lock codes of the tables of 2026-12-24 sit where no carry lands near the balance at tt and
# ss. The loops at those codes locked between 7, 4 and 7, 5 at tt and between 2, 3 and 2, 4 at ss
# (loop bench, signoff sim, 2026-12-24): from below the loop meets the pair's late place (6, 15
# or 1, 14) before the carry up, and from above its early place before the carry down. Their
# runs are a plain step of three codes from above (carry = false, with the pair seen), listed
# as an open item. At ff the nearest carries land three codes from the lock code (near = 3);
# the ff loop locked between 3, 9 and 3, 10, two codes under its carry's landing at 3, 12.
# Each move costs three logic cycles.
#
# [whole.C], make loop: twelve fine steps or more above the model's lock code, taking a coarse
# step as its measured 10.22, 10.18 and 10.14 fine steps at tt, ss and ff, so that the phase step
# passes a carry and the code next to the balance is a small share of it.
#
# The bench prints the error it started with (preset_error_steps).

[carry.tt]
coarse = 7
fine = 8
carry = false
pair = [[7, 4], [7, 5]]

[carry.ss]
coarse = 2
fine = 7
carry = false
pair = [[2, 3], [2, 4]]

[carry.ff]
coarse = 4
fine = 4
near = 3

[whole.tt]
coarse = 8
fine = 8

[whole.ss]
coarse = 3
fine = 6

[whole.ff]
coarse = 4
fine = 12

# [rails.C], rail start levels (volts) of the runs from reset at the crossing corners, which
# tests/cases/lock_codes.toml does not hold: vdd less each rail's loaded drop in the linereg
# bench at the process corner's lock code (make crossings, 2026-12-23, schematic), and for
# vdd_copy its running level less its step when mon_en rises, so its level at rest. In the
# first run from reset at ss_cold the copy's rail sat at 1.49 to 1.50 V at rest, and vdd_line
# within 3 mV of its start after the first 5 ns.

[rails.ss_cold]
vdd_coarse = 1.382
vdd_line = 1.379
vdd_copy = 1.522

[rails.ff_hot_low]
vdd_coarse = 1.524
vdd_line = 1.523
vdd_copy = 1.690
