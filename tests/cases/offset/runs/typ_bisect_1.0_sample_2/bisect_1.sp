bisect_1 deck
