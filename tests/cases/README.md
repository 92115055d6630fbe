# tests/cases

Test cases that are written in this project go here, apart from inputs taken from elsewhere (which go in `tests/fixtures`). A case that fails stays in this folder and is listed in `signoff/pending` under `levelwake:miss:*`. No case is stored here yet.
