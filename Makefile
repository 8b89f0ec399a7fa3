# pavcsa

CONFIG := signoff/pavcsa.toml

# keep signoff's exit code through tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all channel test check signoff clean

all: channel

# whole channel at the typical corner
channel:
	signoff sim $(CONFIG) channel --corner tt --samples 0

# measurement scripts, then the whole sign-off run
test: check signoff

check:
	python3 -m unittest discover -s tests -v

signoff: build
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "make: signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || exit 1; \
	  echo "make: $$config took $$(( $$(date +%s) - start )) s"; \
	done

build:
	mkdir -p build

clean:
	rm -rf build
