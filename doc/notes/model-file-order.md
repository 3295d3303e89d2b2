# model: the model bench could not compile the model

The parameters were first a package, model_params, imported by the blocks.
The model bench (benches/model.py) compiles rtl/*.sv and model/*.sv in
sorted order, so checks.sv, which imports the package, came before
params.sv, and Icarus stopped with a syntax error. The bench also runs vvp
in its own folder, where the relative default path model/params_default.txt
does not exist.

Fix: model_params is a module, instantiated in pesspll_model under its own
name and reached by the blocks through that name, so the files compile in
any order. The defaults file is found beside params.sv through `__FILE__.
With the model bench's parameter files of its slow and fast runs the
scenarios then printed cold_lock_us 10.735 and 10.005, relock_standby_us
1.495 and 1.265, relock_mode_us 1.010 and 1.350, assert_failures 0 (model,
block measurements of those runs).
