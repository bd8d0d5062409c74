# Datasheet test case: the flip-flop's balance rows

[[spec]]
name   = "wpff_q_mismatch"
figure = "bal_wpff.q_mismatch_pct"
max    = 10
unit   = "%"
about  = "CLK to Q rise/fall mismatch, worst of Q and Q_N, independent bench on the extracted netlist"

[[spec]]
name   = "wpff_q_skew"
figure = "bal_wpff.q_skew_pct"
max    = 10
unit   = "%"
about  = "skew between Q and Q_N after a clock edge over their mean delay"
