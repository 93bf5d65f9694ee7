cd /project && bash -e -o pipefail -c 'bash flow/run_flow.sh'
