lead deck
