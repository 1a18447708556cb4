* Lg, Lsn and Lsp of the input network, Q 10 models off the drawn core
* Input Q 1.1 at 2.45 GHz: (w Lg + w Ls / 2) / (2 Rs) with the two halves in parallel at g.
* Lg 5.8 nH tunes out the input capacitance with the plates' 21 fF on g; Ls 2.8 nH gives 50 ohm.
.param lg=5.8n lsn=2.8n lsp=2.8n
