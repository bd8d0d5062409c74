[groups]
wcn = 0.65
wcp = 1.00
wsn = "0.42u"
wsp = 0.84
won = 0.50
wop = 1.00
