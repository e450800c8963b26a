# Loop bench build lacks the reset synchroniser

## What failed

The requantizer now instantiates reset_sync from rtl/reset_sync.sv. The loop bench compiles its d_cosim image from rtl/requant2.sv and the wrapper alone, so that build would stop with an unknown module. An include of the file by a path relative to the wrapper (`../../rtl/reset_sync.sv`) was tried first and was not found.

## Cause

Icarus looks for include files in the working folder and in folders given with -I, not beside the file that includes them. The loop bench's build passes no -I.

## Fix

The wrapper includes `rtl/reset_sync.sv`, which resolves from the project's root, where every bench runs. The file carries an include guard, so a build that also lists it on the command line compiles it once.

## Run

Icarus builds of the wrapper alone, of the wrapper with rtl/reset_sync.sv listed, and of benches/behavioural/loop_logic_model.sv, from the project's root. The logic bench runs the wrapper in Icarus and compares its log with the reference.
