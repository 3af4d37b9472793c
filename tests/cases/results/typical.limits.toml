# rows of a locked part, as signoff reads them first
[[spec]]
name = "pout"
about = "Output power at the 100 ohm load, 28 GHz, 2 dBm available drive"
figure = "large.pout_dbm"
min = 8

[[spec]]
name = "pae"
about = "PAE at 28 GHz, 2 dBm available drive"
figure = "large.pae_pct"
min = 20

[[spec]]
name = "ampm"
about = "AM-PM between -18 dBm and 2 dBm available drive, 28 GHz"
figure = "ampm.ampm_deg"
max = 10

[[spec]]
name = "stability_mu"
about = "Least differential mu factor, 1 to 90 GHz (K above 1 with |delta| below 1)"
figure = "stability.mu_min"
min = 1
