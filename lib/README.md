# Liberty samples

The published libraries of the CI sample (`runs/ci.toml`), written by `make samples`, which runs `oglit run runs/ci.toml` and copies `build/lib/oglit_*.lib` here. signoff compares them with the ones CI builds (`[[rebuilt]]` in `signoff/oglit.toml`). Each file names in its header the run file, the OGLIT commit and the ngspice version that made it.
