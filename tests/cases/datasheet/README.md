# Datasheet test case

A small self-made sign-off run of the two-corner configuration in
signoff/tiny.toml, with the files that its report names as inputs. Every
figure was written by hand for the tests and comes from no simulation.
run/tiny/window/CORNER/post.log has the form in which birch/valid_window.py
prints the tone figures of the window bench.
