# eskerpump

VENV ?= .venv
PYTHON = $(VENV)/bin/python
# Put this checkout's sources first, so that a copy of the project (as the sign-off's
# fault runs make) builds from its own files and not from the editable install.
export PYTHONPATH := $(CURDIR)/src

.PHONY: all build model check-model test signoff clean

all: build

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

build: $(VENV)/installed
	$(PYTHON) -m eskerpump build --out build

model: $(VENV)/installed
	$(PYTHON) -m eskerpump model

check-model: $(VENV)/installed
	$(PYTHON) -m eskerpump check-model

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/eskerpump.toml

clean:
	rm -rf build
