bisect_2 deck
