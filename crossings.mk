# Corner crossings: each block's shortest bench once, outside CI

# The configuration stays out of signoff/, because CI runs signoff run on every file there and
# this one has no rows to judge.
CROSSINGS_CONFIG := tools/crossings_corners.toml
CROSSINGS_BENCHES := rise energy dark buffer_loop switching leakage
CROSSINGS_OUT ?= build/signoff/crossings
CROSSINGS_LOG ?= $(CROSSINGS_OUT).log

.PHONY: crossings

crossings: netlists layout
	@mkdir -p $(dir $(CROSSINGS_LOG))
	set -o pipefail; signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) -j 2 --out $(CROSSINGS_OUT) 2>&1 \
	| tee $(CROSSINGS_LOG)
