include = "typical.limits.toml"

[[spec]]
name = "vce_min"
about = "Lowest Vce of any HBT over the carrier cycle at full drive, above the 0.3 V knee"
figure = "large.vce_min_v"
min = 0.3
