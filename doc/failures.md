# Design failures

Each note gives what was seen, its cause and the fix. The runs are those of
the loop bench (`benches/loop.py`) and the block benches at tt unless a note
says otherwise.

