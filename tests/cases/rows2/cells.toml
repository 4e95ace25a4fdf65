[INV2ROW]
rows = 2
function = { Y = "!A", Z = "!B" }

# the tap sch2mag checks INV2ROW beside (lucar_sc's TAP.mag, copied into the build folder by the tests)
[TAP]
kind = "tap"
