cd /project && bash -e -o pipefail -c 'python3 -m measure.noise amplify_noise.txt reset_noise.txt --gain 4 --reset-gain 4'
