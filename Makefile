CONFIG := signoff/driver.toml
BENCHES := idd swing loop step thd testmode func startup noise
PYTHON ?= python3

.PHONY: sim test signoff staircase clean

# the driver's benches at the typical corner
sim:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, as CI runs it
signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

staircase:
	$(PYTHON) bench/staircase.py

clean:
	rm -rf build
