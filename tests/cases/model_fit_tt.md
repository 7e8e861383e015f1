# Model fit at tt

`model_fit_tt.txt` is generated. The model bench's block fits made it at tt, run from the project's root:

    PYTHONPATH=benches python3 -c "import common, model; setup = common.Setup('fit'); model.write_fit('tests/cases/model_fit_tt.txt', model.fit_corner(setup)[0])" --corner tt --dir $PWD/build/runs/model_fit/tt

The run took 10.3 CPU-minutes (4.4 before the lane was measured in it). The model's fit reader takes no comment line, so the command is kept here instead of in the file.

- The lane's entries are measured on the lane's transistors (schematic) at 50% input duty and N = 16, as in the model bench. Its other entries came out the same as in the fit that this one replaced.
- The logic bench closes its loops around the model on this fit, and places its warm starts at the lock point that the model bench's `warm_state` gives for N = 16.
- We remake it when a block or the model bench's fit changes.
