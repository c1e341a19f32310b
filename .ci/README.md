# .ci/

    bash .ci/run    # what CI runs on a fresh clone: installs and checks the tools, then make test
