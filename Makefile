# bgr: make targets. One bench at one corner while designing (CORNER=tt by default), the
# tests, and the sign-off. Every target simulates through `signoff sim`, which supplies the
# kit's models, the corner and the cells (signoff/bgr.toml).
CONFIG  ?= signoff/bgr.toml
CORNER  ?= tt
SAMPLES ?= 0
PYTHON  ?= python3
BENCHES := chop trim startup psrr loop noise clkgen vbe slope_tree enable amp_ol

.PHONY: help test signoff sim $(BENCHES)

help:
	@echo "make chop            whole reference, chopped, at CORNER (default tt): the main job"
	@echo "make test            the project's tests (pytest)"
	@echo "make signoff         signoff run on every configuration in signoff/"
	@echo "make BENCH [CORNER=slow_cold] [AT=tramp=200u] [SAMPLES=6]   one bench: $(BENCHES)"
	@echo "                    (SAMPLES=0, the default, leaves the mismatch rows out)"

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit $$?; \
	done

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES) $(if $(AT),--at $(AT))
