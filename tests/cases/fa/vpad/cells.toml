# probe cell for FA_1 plan B (tests/test_fa_vpad.py); the function is empty: only DRC is checked
[VPAD]
function = { }
