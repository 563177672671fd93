lead_1 deck
