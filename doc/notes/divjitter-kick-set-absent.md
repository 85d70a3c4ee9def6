# Missing kick set in the budget

## 1 Failure

read_kick_set in hoarlo/divjitter.py returned None for a folder that held neither div_kick_ref.txt nor any div_kick_NN.txt. The command then printed div4_jitter_fs alone and exited 0, so a div_noise run whose kick transients had not been written still passed, without div_kick_ratio or div4_jitter_kick_fs.

## 2 Cause

The kick set was treated as optional, so its absence read as a folder without kicks and not as a failed bench. The only caller is the post command of bench div_noise (`python3 -m hoarlo.divjitter $SIGNOFF_DIR`), and benches/div_noise.sp writes the noise points and the kick set into that same folder. No caller needs the budget on noise files alone.

## 3 Fix

read_kick_set raises NoiseFileError for a folder that does not exist or holds no kick set, and the command reads the kick set from the folder of every noise file it is given. There is no option to run the budget on noise files alone. The following tests hold this.

| test | input |
|---|---|
| test_folder_without_kicks_raises | folder with the four noise points and no kick files |
| test_absent_kick_folder_raises | folder that does not exist |
| test_command_fails_without_kick_set | command on a folder with noise points only, which must print no figure and exit non-zero |
