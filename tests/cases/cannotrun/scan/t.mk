# the make file of a small test tree (tests/cannotrun_test.py): its one target runs tests/step.sh
t:
	@sh tests/step.sh
