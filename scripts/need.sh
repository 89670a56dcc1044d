#!/usr/bin/env bash
# Stops a make target early, naming every kit, tool or Python module that it lacks.
#   kit            $PDK_ROOT/ihp-sg13g2
#   flow           the OpenROAD flow in $FLOW_HOME
#   python:NAME    a module that $PYTHON imports (python3 if unset)
#   klayout:NAME   a module that $KLAYOUT_PYTHON imports
#   NAME           a command on the PATH

missing=0
python=${PYTHON:-python3}
klayout_python=${KLAYOUT_PYTHON:-$python}

for need in "$@"; do
    case $need in
        kit)
            if [[ -z ${PDK_ROOT:-} ]]; then
                echo "need: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
                missing=1
            elif [[ ! -d $PDK_ROOT/ihp-sg13g2/libs.tech ]]; then
                echo "need: PDK_ROOT=$PDK_ROOT holds no ihp-sg13g2 kit"
                missing=1
            fi
            ;;
        flow)
            if [[ ! -f ${FLOW_HOME:-}/Makefile ]]; then
                echo "need: FLOW_HOME=${FLOW_HOME:-(unset)} does not hold the OpenROAD flow"
                missing=1
            fi
            ;;
        python:*)
            if ! "$python" -c "import ${need#python:}" 2>/dev/null; then
                echo "need: $python cannot import ${need#python:} (pip install ${need#python:})"
                missing=1
            fi
            ;;
        klayout:*)
            if ! "$klayout_python" -c "import ${need#klayout:}" 2>/dev/null; then
                echo "need: $klayout_python cannot import ${need#klayout:} (pip install klayout, or set KLAYOUT_PYTHON)"
                missing=1
            fi
            ;;
        *)
            if ! command -v "$need" >/dev/null; then
                echo "need: $need is not on the PATH"
                missing=1
            fi
            ;;
    esac
done
exit $missing
