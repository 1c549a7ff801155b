# ---------------------------------------------------------------------------
# Makefile: Enakora benches, tests and sign-off
# ---------------------------------------------------------------------------
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM     := signoff sim signoff/enakora.toml

.PHONY: function test pytest signoff blocks crossings clean

# main job: the whole circuit in transient at tt
function:
	$(SIM) function --corner tt

# what CI runs
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# block benches at tt, while designing
blocks:
	$(SIM) lna_block balun_block bias_block --corner tt

# each block's shortest bench at the crossings the ranges allow, outside CI:
# slow and cold at low supply, and fast and hot at low supply
crossings:
	$(SIM) lna_block balun_block bias_block --corner slow_cold
	$(SIM) lna_block balun_block bias_block --corner fast_hot --at vdd=1.9

clean:
	rm -rf build
