[STEP]
function = { Y = "!(A & B)" }
