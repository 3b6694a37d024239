# Planted faults

Each file here is one deliberate test bug: a patch that a test applies to a copy of a built
artifact, never a switch in the product (romux/, layout/, checks/, cells/, blocks/, mk/ and the
Makefile draw, write and simulate only what users get). `faults.plant(name, src, dst, **args)`
applies one (`__init__.py`); its first line says that it is a deliberate test bug and what it
breaks, and `tests/test_faults.py` holds every file to that, to a test that plants it, and the
product code to having no fault switch.

| fault | artifact | what it breaks | test | caught by, and why |
|---|---|---|---|---|
