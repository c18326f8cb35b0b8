# Liberty samples

The published libraries of the CI sample (`runs/ci.toml`), written by `make samples`, which runs `oglit run runs/ci.toml` and copies `build/lib/oglit_*.lib` here. signoff compares them with the ones CI builds (`[[rebuilt]]` in `signoff/oglit.toml`). Each file names in its header the run file, the OGLIT commit and the ngspice version that made it. Run `make samples` from a clean tree, because `oglit unmet` (the last stage of `make test`) fails when a sample names a tree with changes that no commit holds (`-dirty`), or when the samples name more than one commit.

`default/oglit_tt_025C_0v70.lib` is the published 0.70 V library of the default run (`runs/default.toml`, six cells), copied from `build/lib/` after `make library` at commit fc7e10e, the run that `doc/results.md` reports. It holds four cells: dfrtp_4 and dlygate4sd3_1 were left out by signoff's verdict on the internal library (see their rows in `signoff/pending`). CI does not rebuild it.

The CI samples were copied from `build/lib/` after `make ci-sample` on a clean clone at commit fc7e10e, as `make samples` does. dlygate4sd3_1 is not in the 0.90 V sample (its row in `signoff/pending`).
