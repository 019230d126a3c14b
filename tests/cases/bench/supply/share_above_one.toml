alive_share = 1.5
[idd_expected_ma]
tt = 1.2
