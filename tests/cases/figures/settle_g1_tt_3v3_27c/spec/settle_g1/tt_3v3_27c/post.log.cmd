cd /project && bash -e -o pipefail -c 'python3 -m measure.settling settle.txt --step-ns 905 --end-ns 1900'
