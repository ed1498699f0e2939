* {title}
* ---------------------------------------------------------------------------
* Written by degray {verb} from decks/cell.sp. Every run alters the sources
* and loads below and runs its own tran; the run's alter list and analysis
* line are printed with each failure and kept in the run records.
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Models
* ---------------------------------------------------------------------------
.lib "{model_file}" {model_section}
.temp {temperature}
.option {options}

* ---------------------------------------------------------------------------
* Cell
* ---------------------------------------------------------------------------
.include "{netlist}"
xdut {ports} {cell}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
{supplies}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
{sources}

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
{loads}

.end
