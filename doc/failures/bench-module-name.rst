Benches: a bench named after a Python module
============================================

Every bench script stopped at start-up with "module 'select' has no attribute 'select'" once the
select-window test had been added as ``benches/select.py``. Python puts the folder of the script it
runs first on its module path, so ``subprocess`` imported that file in place of its own ``select``
module.

The test is now ``benches/select_window.py``.
