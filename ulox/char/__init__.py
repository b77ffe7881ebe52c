# Characteriser of the Ulox cells
