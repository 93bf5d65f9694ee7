cd /project && bash -e -o pipefail -c 'python3 scripts/adc_typical.py'
