[groups]
wcn = 0.65
wcp = 1.00 um
wsn = 0.42
wsp = 0.84
won = 0.50
wop = 1.00
