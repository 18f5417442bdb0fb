# Sense count against the output capacitor

.PHONY: count-map

# nominal at every corner and seeded at tt, recorded
count-map: logic
	$(PYTHON) scripts/count_map.py --out doc/results/count_map.csv -j 3
