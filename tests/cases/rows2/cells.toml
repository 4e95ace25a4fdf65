[INV2ROW]
rows = 2
function = { Y = "!A", Z = "!B" }
