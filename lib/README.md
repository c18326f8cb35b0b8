# Liberty samples

The published libraries of the CI sample (`runs/ci.toml`), written by `make samples`, which runs `oglit run runs/ci.toml` and copies `build/lib/oglit_*.lib` here. signoff compares them with the ones CI builds (`[[rebuilt]]` in `signoff/oglit.toml`). Each file names in its header the run file, the OGLIT commit and the ngspice version that made it. Run `make samples` from a clean tree, because `oglit unmet` (the last stage of `make test`) fails when a sample names a tree with changes that no commit holds (`-dirty`), or when the samples name more than one commit.

`default/oglit_tt_025C_0v70.lib` is the published 0.70 V library of the default run (`runs/default.toml`, six cells), copied from `build/lib/` after `make library` at commit 0878027. `doc/results.md` now reports the run at commit 41b91be, whose 0.70 V library leaves dfrtp_4 out, and the sample has not been replaced by it yet. CI does not rebuild it.
