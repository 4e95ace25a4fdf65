[STK4]
doc = "experiment: gate pads with 2x1 mcon + via1 stacks straight into a band"
