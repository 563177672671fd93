search_24 deck
