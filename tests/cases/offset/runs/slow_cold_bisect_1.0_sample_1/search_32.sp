search deck
