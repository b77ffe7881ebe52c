# Study benches of the Ulox cells
