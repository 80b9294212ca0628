# The leg merge's first run stopped at its own proc name (2026-12-20)

**Seen.** The first `signoff sim signoff/guphi.toml loop --corner tt` with lib/merge.tcl (the working
tree before commit d95cff8, 2026-12-20) exited at once: `wrong # args: should be "file in out"`, raised by
`file join $dir cells_merged.spice` in merge::cells. No ngspice run had started. The tests of
tests/merge.test had passed: none of them called merge::cells.

**Cause.** The proc that writes a merged copy of a file was named merge::file. Inside namespace
merge, Tcl resolves a command name in the namespace before the global one, so every `file join`
and `file rootname` in a merge:: proc called merge::file instead of Tcl's `file`.

**Fix.** The proc is merge::copy (d95cff8); no merge:: proc bears the name of a Tcl command that
the namespace uses. The same run then went through.
