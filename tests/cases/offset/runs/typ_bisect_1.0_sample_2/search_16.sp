search_16 deck
