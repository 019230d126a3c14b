alive_share = 0.7
[idd_expected_ma]
tt = -1.2
