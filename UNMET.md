# Figures not yet met

Every figure that misses its target is a row here; CI prints this file. No release is cut
while a row remains.

| figure | target | measured | issue |
|---|---|---|---|
