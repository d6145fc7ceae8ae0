* LO path: input coupling, polyphase filter, phase trim and limiters
.subckt zq_lo_core vcc vddl gnd lop lon ptrim0 ptrim1 ptrim2 ptrim3 vbn vlo loip loin loqp loqn

* input coupling and common-mode bias
xcinp lop ap cap_cmim w=20u l=20u
xcinn lon an cap_cmim w=20u l=20u
xrbp vlo ap gnd rppd w=1u l=7.47u
xrbn vlo an gnd rppd w=1u l=7.47u

* quadrature split
* The Q inputs of stage 1 go straight to vlo. They carry no differential current, so the
* tie point is an AC ground by symmetry and the outputs stay in exact quadrature.
xppf ap vlo an vlo fip fqp fin fqn gnd zq_ppf

* trim word entry
* The series resistors slow a code change on the bank's gate lines to a few hundred ps, so the
* switches' channel charge leaves through the keepers without pulling the plates far under GND.
xrt0 ptrim0 pgate0 gnd rppd w=0.5u l=6u
xrt1 ptrim1 pgate1 gnd rppd w=0.5u l=6u
xrt2 ptrim2 pgate2 gnd rppd w=0.5u l=6u
xrt3 ptrim3 pgate3 gnd rppd w=0.5u l=6u

* phase trim, I bank on PTRIM and Q bank on its complement plus a fixed unit
xtrimi fip fin pgate0 pgate1 pgate2 pgate3 gnd vddl gnd zq_ptrim
xtrimq fqp fqn pbar0 pbar1 pbar2 pbar3 vddl vddl gnd zq_ptrim

* trim word inverters
xip0 pbar0 pgate0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xin0 pbar0 pgate0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xip1 pbar1 pgate1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xin1 pbar1 pgate1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xip2 pbar2 pgate2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xin2 pbar2 pgate2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xip3 pbar3 pgate3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xin3 pbar3 pgate3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1

* limiters
xbufi vcc gnd fip fin loip loin vbn zq_lobuf
xbufq vcc gnd fqp fqn loqp loqn vbn zq_lobuf

* vbn decoupling beside each limiter's tails
* The six tail gates hang on a long line from the bias block, so each limiter keeps about 1 pF of
* its own to hold vbn against the tails' gate-drain coupling at 24 GHz.
xcvbi vbn gnd cap_cmim w=26u l=26u
xcvbq vbn gnd cap_cmim w=26u l=26u
.ends zq_lo_core
