# Static compressor widths in um, chosen to exercise the 3-decimal rounding
[groups]
wcn = 0.65
wcp = 1.0
wsn = 0.4204
wsp = 0.8456
won = 0.5
wop = 1
