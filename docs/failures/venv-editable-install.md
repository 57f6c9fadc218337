# venv: the project's packages could not be installed editable

- Symptom: `build/venv/bin/pip install --no-build-isolation --no-deps -e .` with a pyproject.toml that
  names the packages lanesim and model stopped in "Preparing editable metadata": `error: invalid
  command 'bdist_wheel'`.
- Cause: the venv's own setuptools (65.5, as `python3 -m venv` installs it) builds editable wheels only
  with the separate `wheel` package, which the venv does not hold and the project does not import;
  with build isolation pip would fetch a newer setuptools from the registry.
- Fix: `make venv` writes a `.pth` file into the venv's site-packages naming the checkout (rule
  `$(VENV)/.project-path`), and checks that the venv then imports lanesim and model. Nothing is
  fetched for it, and it works with an empty HOME on a clean clone. The tests import the scripts
  whose own functions they test through `pytest.ini` (pythonpath).
- Second symptom (read in the rule before any run): the `.pth` line was the checkout's absolute path, so
  a copy of the checkout with its build/ (signoff plants each `[[fault]]` in such a copy) would import
  lanesim and model, and through them the SPICE levels and RTL, from the original checkout: a planted
  circuit or logic fault would not reach the benches.
- Fix: the line is the checkout's path relative to site-packages (`../../../../..`), which Python
  joins to that folder; a copy of the checkout imports its own packages (checked with a copied tree).
