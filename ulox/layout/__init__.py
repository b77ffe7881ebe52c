"""Layout generator: cell descriptions to rectangles on the kit's layers, written by gdstk."""
