* made-up device models for the extrinsic resistance tests
.lib tt
.subckt nokit_fet_combined d g s b
.param l = 1 w = 1 nf = 1 nrd = {0.14/w} nrs = {0.14/w} swx_nrds = {100*nf/w+400}
Mnokit_fet_combined d g s b nokit_combined_model l = {l} w = {w} nrd = {nrd} nrs = {nrs} nf = {nf}
.model nokit_combined_model.1 nmos level = 54 rsh = {swx_nrds}
.model nokit_combined_model.2 nmos level = 54 rsh = {swx_nrds}
.ends
.subckt nokit_fet_plain d g s b
.param l = 1 w = 1 nf = 1 nrd = {0.14/w} nrs = {0.14/w}
Mnokit_fet_plain d g s b nokit_plain_model l = {l} w = {w} nrd = {nrd} nrs = {nrs}
.model nokit_plain_model.1 pmos level = 54 rsh = 250
.ends
.subckt nokit_fet_unknown d g s b
.param l = 1 w = 1 nf = 1 nrd = {0.14/w} nrs = {0.14/w} swx_nrds = {sheet_nokit*nf/w+400}
Mnokit_fet_unknown d g s b nokit_unknown_model l = {l} w = {w} nrd = {nrd} nrs = {nrs} nf = {nf}
.model nokit_unknown_model.1 nmos level = 54 rsh = {swx_nrds}
.ends
.endl tt
