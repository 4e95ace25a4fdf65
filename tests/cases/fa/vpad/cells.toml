# probe cell for FA_1 plan B (tests/test_fa_vpad.py); the function is empty: only DRC is checked
[VPAD]
function = { }

# the tap sch2mag checks VPAD beside (lucar_sc's TAP.mag, copied into the build folder by the tests)
[TAP]
kind = "tap"
