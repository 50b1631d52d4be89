[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
