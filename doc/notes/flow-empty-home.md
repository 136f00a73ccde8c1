# flow: KLayout writes into HOME, even an empty one

**Seen.** flow/run.sh with HOME set to the empty string passed, and left a folder /.klayout
(KLayout's macros, drc, lvs, python, ...) at the root of the file system; with HOME an empty
folder, KLayout filled it with .klayout and .local.

**Cause.** ORFS streams the final GDS with KLayout, which makes its settings folder in $HOME
(the root when HOME is empty).

**Fix.** flow/run.sh runs the tools with HOME (and Qt's XDG_RUNTIME_DIR, which OpenROAD's
image step otherwise puts in /tmp/runtime-root) in its work folder ($WORK/home, made afresh each
run), so the run writes only in the project's build folder (or $SIGNOFF_DIR) whatever HOME is.
Checked with HOME unset, empty and an empty folder: the same figures, nothing written outside.
