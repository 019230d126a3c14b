alive_share = 0.7
