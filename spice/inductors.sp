* Lg, Lsn and Lsp of the input network, Q 10 models off the drawn core
* Input Q 1.0 at 2.45 GHz: (w Lg + w Ls / 2) / (2 Rs) with the two halves in parallel at g.
.param lg=4.8n lsn=3.4n lsp=3.4n
