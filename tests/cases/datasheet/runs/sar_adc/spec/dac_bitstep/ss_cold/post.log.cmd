cd . && bash -e -o pipefail -c 'python3 -m model.dac_linearity $SIGNOFF_DIR/run.log'
